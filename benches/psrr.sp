* skaldo supply rejection at 10 mA
xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSEL CMP VINOK skaldo_analog
cload VOUT 0 100p
iload VOUT 0 10m

.include $ROOT/benches/fixture.spice
.include $ROOT/spice/skaldo_analog.spice
.options method=gear reltol=1e-4
.control
set num_threads=1
alter vin ac = 1
ac dec 20 10 100meg
write psrr.raw vin vout
.endc
.end
