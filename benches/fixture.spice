* trim inputs at code 10000, calibration and power-down off, from VDDL
.include $ROOT/benches/supplies.spice
rt4 VDDL T4 1k
rt3 T3 0 1k
rt2 T2 0 1k
rt1 T1 0 1k
rt0 T0 0 1k
rcal CALL 0 1k
raz AZL 0 1k
rpd PDL 0 1k
ccmp CMP 0 5f
cvinok VINOK 0 5f
