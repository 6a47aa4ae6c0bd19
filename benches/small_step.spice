* domain load: 100 pF and the load current with a 10% step at 5 us, set by
* alterparam iload and istep for each load
.param iload=100u istep=10u
cload VOUT 0 100p
iload VOUT 0 pwl(0 {iload} 5u {iload} 5.1u {iload+istep} 20u {iload+istep})
