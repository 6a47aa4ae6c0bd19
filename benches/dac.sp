* skaldo trim DAC: 32 codes into X and Y

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The DAC and its load come from the core's schematic leaves, because X and Y
* are inner nets of the drawn core and need ammeters. The extraction adds
* capacitance only, so the DC transfer is the same.
.include $ROOT/build/netlist/stage1.spice
.include $ROOT/build/netlist/buffer.spice
.include $ROOT/build/netlist/trimdac.spice

.options method=gear reltol=1e-4

VIN vin 0 {vdd}
VDDL vddl 0 {vlogic}

* stage 1 and its buffer load the DAC, inputs both at VREF and V1 held at
* its level in regulation, so X and Y sit where they do in the loop
xbias pb 0 bias_sink
.include $ROOT/benches/bias_sink.spice
VREF vref 0 0.6
VV1 v1 0 0.9
VVOUT vout 0 1.2
XSTAGE1 vin 0 pb vref vref v1 m x y vout stage1
XBUFFER vin 0 pb nb v1 m x y vout buffer

* code counter standing in for the FSM register, one VDDL level per bit
VCODE code_level 0 0
BBIT4 bit4 0 V = {vlogic} * (floor((v(code_level) + 0.5) / 16) - 2 * floor((v(code_level) + 0.5) / 32))
BBIT3 bit3 0 V = {vlogic} * (floor((v(code_level) + 0.5) / 8) - 2 * floor((v(code_level) + 0.5) / 16))
BBIT2 bit2 0 V = {vlogic} * (floor((v(code_level) + 0.5) / 4) - 2 * floor((v(code_level) + 0.5) / 8))
BBIT1 bit1 0 V = {vlogic} * (floor((v(code_level) + 0.5) / 2) - 2 * floor((v(code_level) + 0.5) / 4))
BBIT0 bit0 0 V = {vlogic} * (floor(v(code_level) + 0.5) - 2 * floor((v(code_level) + 0.5) / 2))
VCALSTIM calstim 0 0

* register outputs through kit buffers, then the level shifters
RBIT4 bit4 bit4_in 1k
RBIT3 bit3 bit3_in 1k
RBIT2 bit2 bit2_in 1k
RBIT1 bit1 bit1_in 1k
RBIT0 bit0 bit0_in 1k
RCAL calstim cal_in 1k
XBUF4 a4 bit4_in vddl 0 sg13g2_buf_1
XBUF3 a3 bit3_in vddl 0 sg13g2_buf_1
XBUF2 a2 bit2_in vddl 0 sg13g2_buf_1
XBUF1 a1 bit1_in vddl 0 sg13g2_buf_1
XBUF0 a0 bit0_in vddl 0 sg13g2_buf_1
XBUFCAL acal cal_in vddl 0 sg13g2_buf_1
XLS4 vddl vin 0 a4 d4 db4 levelshift
XLS3 vddl vin 0 a3 d3 db3 levelshift
XLS2 vddl vin 0 a2 d2 db2 levelshift
XLS1 vddl vin 0 a1 d1 db1 levelshift
XLS0 vddl vin 0 a0 d0 db0 levelshift
XLSCAL vddl vin 0 acal cal calb levelshift

XDUT vin 0 pb cal calb d4 d3 d2 d1 d0 db4 db3 db2 db1 db0 ix iy trimdac

* ammeters into X and Y
VIX ix x 0
VIY iy y 0

.control
set num_threads=1
save i(VIX) i(VIY) v(vddl) v(code_level) v(x) v(y)
dc VCODE 0 31 1
let code = v(code_level)
let idiff = i(VIX) - i(VIY)
settype notype code
setscale code
write dac.raw code idiff

* end points; linearity comes from the post script
let idiff_0_nA = idiff[0] * 1e9
let idiff_15_nA = idiff[15] * 1e9
let idiff_16_nA = idiff[16] * 1e9
let idiff_31_nA = idiff[31] * 1e9
echo "idiff_0_nA = $&idiff_0_nA"
echo "idiff_15_nA = $&idiff_15_nA"
echo "idiff_16_nA = $&idiff_16_nA"
echo "idiff_31_nA = $&idiff_31_nA"
let x_level = v(x)[0]
let y_level = v(y)[31]
echo "x_at_code0_V = $&x_level"
echo "y_at_code31_V = $&y_level"

* half-step unit at code 16: CAL high adds one unit to X
alter VCODE dc = 16
op
set ix_cal_low = "$&i(VIX)"
let vlogic_level = v(vddl)
alter VCALSTIM dc = $&vlogic_level
op
let cal_unit_nA = (i(VIX) - $ix_cal_low) * 1e9
echo "cal_unit_nA = $&cal_unit_nA"
.endc

.end
