* trim inputs at code 10000 and calibration off, from VDDL levels
.include $ROOT/benches/supplies.spice

* one source per trim bit, so that a deck can change the code by alterparam
.param trim_code=16
vt4 TL4 0 {vlogic * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vt3 TL3 0 {vlogic * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vt2 TL2 0 {vlogic * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vt1 TL1 0 {vlogic * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt0 TL0 0 {vlogic * (trim_code - 2 * floor(trim_code / 2))}
rt4 TL4 T4 1k
rt3 TL3 T3 1k
rt2 TL2 T2 1k
rt1 TL1 T1 1k
rt0 TL0 T0 1k

rcal CALL 0 1k
raz AZL 0 1k
ccmp CMP 0 5f
