skaldo_cal logic through d_cosim, comparator stand-in

.include $ROOT/spice/skaldo_cal.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vlogic=1.2

* Logic supply
vddl vddl 0 {vlogic}

* Clock and enable
* EN is low for the first 3 us, then high for 20 us and low for 5 us, ten times.
vclk clk_src 0 pulse(0 {vlogic} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 200
ven en_src 0 pulse(0 {vlogic} 3u 2n 2n 19.998u 25u)
ren en_src en 200

* Comparator stand-in
* The target code is a voltage (1 V a code) that holds for two enables and
* changes while EN is low. CMP is high while the applied code lies below target + 0.5,
* which is how the half-step unit makes the search round.
vtarget target_code 0 pwl(0 0 49u 0 49.01u 7 99u 7 99.01u 13 149u 13 149.01u 16 199u 16 199.01u 31)
bapplied applied 0 v = (16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))/{vlogic}
rapplied applied 0 1meg
bcmp cmp_src 0 v = {vlogic}*0.5*(1 + tanh(20*(v(target_code) + 0.5 - v(applied))))
rcmp cmp_src cmp 2k
ccmp cmp 0 20f

xcal vddl 0 clk en vddl cmp 0 t4 t3 t2 t1 t0 cal az done pd skaldo_cal_dig

* Loads
ct4 t4 0 5f
ct3 t3 0 5f
ct2 t2 0 5f
ct1 t1 0 5f
ct0 t0 0 5f
ccal cal 0 5f
caz az 0 5f
cdone done 0 5f

* One transient for every target
* Icarus runs once in an ngspice process and cannot be reset, so the targets
* follow each other within one run instead of an alterparam loop. Thresholds
* come from the logic supply, because a control block cannot read vlogic.
.control
set num_threads=1
save vddl en done cal t4 t3 t2 t1 t0 applied target_code
tran 5n 250u
let half = v(vddl)[0]/2

foreach index 0 1 2 3 4
  let first = 2*$index + 1
  let second = 2*$index + 2
  let start = 50e-6*$index

  * first enable of this target
  let when_reset = start + 2.5e-6
  let when_read = start + 22e-6
  meas tran target_volts find v(target_code) at=$&when_read
  meas tran t_en when v(en)=$&half rise=$&first
  meas tran t_done when v(done)=$&half rise=$&first
  meas tran done_low find v(done) at=$&when_reset
  meas tran cal_low find v(cal) at=$&when_reset
  meas tran code_low find v(applied) at=$&when_reset
  meas tran b4 find v(t4) at=$&when_read
  meas tran b3 find v(t3) at=$&when_read
  meas tran b2 find v(t2) at=$&when_read
  meas tran b1 find v(t1) at=$&when_read
  meas tran b0 find v(t0) at=$&when_read
  let done_us = (t_done - t_en)*1e6
  let code = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
  let reset_error = (done_low gt half) + (cal_low lt half) + (abs(code_low - 16) gt 0.5)

  * re-enable after EN low for 5 us
  let when_reset = start + 27.5e-6
  let when_read = start + 47e-6
  meas tran t_en_again when v(en)=$&half rise=$&second
  meas tran t_done_again when v(done)=$&half rise=$&second
  meas tran done_low find v(done) at=$&when_reset
  meas tran cal_low find v(cal) at=$&when_reset
  meas tran code_low find v(applied) at=$&when_reset
  meas tran b4 find v(t4) at=$&when_read
  meas tran b3 find v(t3) at=$&when_read
  meas tran b2 find v(t2) at=$&when_read
  meas tran b1 find v(t1) at=$&when_read
  meas tran b0 find v(t0) at=$&when_read
  let done_again_us = (t_done_again - t_en_again)*1e6
  let code_again = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
  let reset_error = reset_error + (done_low gt half) + (cal_low lt half) + (abs(code_low - 16) gt 0.5)

  let expected = floor(target_volts + 0.5)
  let code_error = abs(code - expected) + abs(code_again - expected)
  print expected done_us code done_again_us code_again reset_error code_error
end
.endc

.end
