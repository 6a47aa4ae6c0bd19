* skaldo second output voltage: calibration at 1.2 V, then VSEL high (1.0 V) and low again at 1 mA
xdut VIN 0 VOUT VREF IBIAS VDDL SLEEP VSELIN CLK EN DONE skaldo
cdone DONE 0 5f

* clock, enable and VSEL through 200 Ohm with 5 ns edges. VSEL rises 3.5 us
* after DONE; the supplies' own VSEL net is left unused.
vclk CLKSRC 0 pulse(0 {vlogic} 0.5u 5n 5n 0.495u 1u)
rclk CLKSRC CLK 200
ven ENSRC 0 pwl(0 0 2u 0 2.005u {vlogic})
ren ENSRC EN 200
vselsrc VSELSRC 0 pwl(0 0 22u 0 22.005u {vlogic} 29u {vlogic} 29.005u 0)
rsel VSELSRC VSELIN 200

* 1 mA at either level from an nMOS mirror, which stops at 0 V while VOUT is clamped
cload VOUT 0 100p
xload VOUT 0 load_sink
.subckt load_sink OUT VSS
vrail RAIL VSS 1.8
iref RAIL REF 1m
xmref REF REF VSS VSS sg13_hv_nmos w=200u l=1u ng=8 m=1
vmeter OUT SINK 0
xmsink SINK REF VSS VSS sg13_hv_nmos w=200u l=1u ng=8 m=1
.ends load_sink

.include $ROOT/benches/supplies.spice
.include $ROOT/spice/skaldo.spice
.include $ROOT/spice/skaldo_analog.spice
.include $ROOT/spice/skaldo_cal.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 20n 36u
let done = v(DONE)
write vsel.raw vout done
echo "22e-6 29e-6 36e-6" > vsel.times

* load current before each VSEL edge
meas tran load_high avg i(v.xload.vmeter) from=21u to=22u
meas tran load_low avg i(v.xload.vmeter) from=28u to=29u
let load_1v2_mA = 1e3 * load_high
let load_1v0_mA = 1e3 * load_low
print load_1v2_mA load_1v0_mA
.endc
.end
