* skaldo dropout: VIN swept down at 20 mA
xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSEL CMP VINOK skaldo_analog
cload VOUT 0 100p
iload VOUT 0 20m

.include $ROOT/benches/fixture.spice
.include $ROOT/spice/skaldo_analog.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
op
let vtop = v(VIN)
dc vin $&vtop 1.0 -5m
let vin = v(vin)
write dropout.raw vin vout
.endc
.end
