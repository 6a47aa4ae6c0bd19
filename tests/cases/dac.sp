DAC test signals: one non-monotonic step, one wide step, a falling DAC and a short sweep
vcode code 0 0

* 25 nA a code, with one step 60 nA short at code 16
bnon 0 non i = 25n*v(code) - 60n*u(v(code) - 15.5)
vnon non 0 0

* one step 10 nA wide at code 8
bwide 0 wide i = 25n*v(code) + 10n*u(v(code) - 7.5)
vwide wide 0 0

* falling by 25 nA a code, one step 8 nA short at code 21
bfall 0 fall i = -25n*v(code) + 8n*u(v(code) - 20.5)
vfall fall 0 0

.control
set num_threads=1
shell mkdir -p dac_nonmonotonic dac_wide dac_falling dac_short
dc vcode 0 31 1
let idiff = i(vnon)
write dac_nonmonotonic/dac.raw v(code) idiff
let idiff = i(vwide)
write dac_wide/dac.raw v(code) idiff
let idiff = i(vfall)
write dac_falling/dac.raw v(code) idiff
dc vcode 0 15 1
let idiff = i(vwide)
write dac_short/dac.raw v(code) idiff
.endc
.end
