* skaldo stability: loop broken at FB by Tian's method, every load
.param iload=100u istep=10u

xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL CMP VFBD VFBS skaldo_analog_open

* loop break: series voltage and shunt current injection at FB
vinj BX VFBD dc 0 ac 0
vsense BX VFBS dc 0
iinj 0 BX dc 0 ac 0

* domain load: 100 pF and the load current with a 10% step at 20 us
cload VOUT 0 100p
iload VOUT 0 pwl(0 {iload} 20u {iload} 20.1u {iload+istep} 60u {iload+istep})

.include $ROOT/benches/fixture.spice
.include $ROOT/spice/skaldo_analog.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* devices of stage 1, the buffer and stage 2 held to a Vds - Vdsat margin, as paths under xdut
set headroom_devices = ( xstage1.xmpb.nsg13_hv_pmos xstage1.xmp0.nsg13_hv_pmos xstage1.xmpr.nsg13_hv_pmos xstage1.xmpf.nsg13_hv_pmos xstage1.xmn4.nsg13_hv_nmos xstage1.xmn5.nsg13_hv_nmos xbuffer.xmn3.nsg13_hv_nmos xbuffer.xmn6.nsg13_hv_nmos xbuffer.xmpnb.nsg13_hv_pmos xbuffer.xmnb1.nsg13_hv_nmos xbuffer.xmnb2.nsg13_hv_nmos xstage2.xm05.nsg13_hv_nmos xstage2.xm07.nsg13_hv_pmos xstage2.xm06.nsg13_hv_pmos xstage2.xm08.nsg13_hv_nmos )

* V1 window at 100 uA
op
let floor = v(xdut.V1) - @n.xdut.xbuffer.xmn3.nsg13_hv_nmos[vdss] - @n.xdut.xstage1.xmn5.nsg13_hv_nmos[vdss]
let edge = v(xdut.xstage1.TAIL) - v(xdut.V1) - @n.xdut.xstage1.xmpr.nsg13_hv_pmos[vdss]
let v1_floor_margin_mV = 1000*floor
let v1_edge_margin_mV = 1000*edge
print v1_floor_margin_mV v1_edge_margin_mV

* stage 2 transconductance: M05 times the M06/M07 ratio of 2
let gm2_uA_per_V = 2e6 * @n.xdut.xstage2.xm05.nsg13_hv_nmos[gm]
print gm2_uA_per_V

* headroom at both load ends and both trim ends, one figure per operating point
foreach load 100 20000
  foreach code 0 31
    let il = $load * 1e-6
    alterparam iload = $&il
    alterparam trim_code = $code
    reset
    op
    let worst = 1e6
    set worst_device = none
    foreach device $headroom_devices
      let margin = 1000 * (abs(@n.xdut.{$device}[vds]) - abs(@n.xdut.{$device}[vdss]))
      echo "headroom of $device at $load uA and trim code $code: $&margin mV"
      if margin < worst
        let worst = margin
        set worst_device = $device
      end
    end
    echo "headroom_mV = $&worst"
    echo "smallest headroom at $load uA and trim code $code: $worst_device"
  end
end
alterparam trim_code = 16

foreach load 50 100 200 500 1000 2000 5000 10000 20000
  let il = $load * 1e-6
  let is = il / 10
  alterparam iload = $&il
  alterparam istep = $&is
  reset

  * voltage injection
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 40 10 1g
  let tv = -v(VFBD)/v(VFBS)
  set voltage_plot = $curplot

  * current injection
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 10 1g
  let ti = i(vinj)/i(vsense)
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  write stab_{$load}.raw loop

  * small load step at the same load
  alter vinj ac = 0
  alter iinj ac = 0
  tran 10n 60u 20u
  write stepdecay_{$load}.raw vout
end
.endc
.end
