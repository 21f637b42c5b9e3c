bilkora four-way wake-up from sleep with the sequencer in Icarus
.include ../netlist/bilkora4_core.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vlogic=1.2

* Icarus starts once in an ngspice process (after reset the sequencer has no
* ports, and a second tran hangs), so both wake-ups share one transient. They are
* 200 ns segments from 0 and 300 ns, with 100 ns of sleep between them, about 20
* thermal time constants. en rises 0.1 ns after a clk rising edge in the first
* and 0.1 ns before one in the second.
.param seg2 = 300n
.param ten1 = 22.6n
.param ten2 = {seg2+22.4n}
.param toff = 200.5n

* supplies
vcc vcc 0 dc {vdd}
vlog vlogic 0 dc {vlogic}

* 200 MHz clock, rising edges at 2.5 ns + k 5 ns
vclk clkdrive 0 pulse(0 {vlogic} 2.475n 50p 50p 2.45n 5n)
rclk clkdrive clk 50
cclk clk 0 5f

* enable, and the bench reference (proportional to absolute temperature, 6 mA at
* 27 C, 3 mA a bias block) that follows it
ven endrive 0 pwl(0 0 {ten1-25p} 0 {ten1+25p} {vlogic} {toff-25p} {vlogic} {toff+25p} 0
+ {ten2-25p} 0 {ten2+25p} {vlogic})
ren endrive en 50
cen en 0 5f
virefon irefon 0 pwl(0 0 {ten1-100p} 0 {ten1+100p} 1 {toff-100p} 1 {toff+100p} 0
+ {ten2-100p} 0 {ten2+100p} 1)
biref 0 iref i={6m/300.15}*(temper+273.15)*v(irefon)
riref iref 0 1meg
ciref iref 0 50f

* Bridge and logic delays are set here, because XSPICE defaults them to 1 ns.
* 100 ps stands for the sequencer's own gate and clock-to-output delay.
.model tologic adc_bridge(in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p)
.model toanalog dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=30p t_fall=30p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p

* sequencer, count tied to 0
ain [clk en 0 0 0 0] [dclk den dcount3 dcount2 dcount1 dcount0] tologic
aseq [dclk den dcount3 dcount2 dcount1 dcount0] [dfc dpd dready] sequencer
aout [dfc dpd] [fclogic pdlogic] toanalog

* output cells, sized as the kit's sg13g2_buf_2
.subckt outbuf a x vdd vss
xn0 mid a vss vss sg13_lv_nmos w=0.64e-6 l=0.13e-6 ng=1 as=2.176e-13 ad=2.176e-13 ps=1.96e-6 pd=1.96e-6
xp0 mid a vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6
xn1 x mid vss vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=5.032e-13 ad=2.812e-13 ps=4.32e-6 pd=2.24e-6
xp1 x mid vdd vdd sg13_lv_pmos w=2.24e-6 l=0.13e-6 ng=2 as=7.616e-13 ad=4.256e-13 ps=5.84e-6 pd=3e-6
.ends outbuf
xbuffc fclogic fc vlogic 0 outbuf
xbufpd pdlogic pd vlogic 0 outbuf

* fc and pd routes to the core, wire estimates, twice the two-way's for two bias blocks and four units
cwfc fc 0 20f
cwpd pd 0 20f

* core, RF ports terminated
xcore rfin rfout vcc 0 iref fc pd bilkora4_core
rsource rfin 0 50
rload rfout 0 50

* Trapezoidal integration, because the replica comparator saturates deeply during fast-charge
* and gear's steps failed on it at ss_cold (doc/failures/wake_ss_cold_replica_saturation.md).
.option reltol=1e-4
.csparam half = {vlogic/2}
.csparam second = {seg2}
.save v(en) v(fc) v(xcore.vb1) v(xcore.vb2)
.save i(l.xcore.xinter1.lp1) i(l.xcore.xinter1.lp2) i(l.xcore.xsplit1.lp1) i(l.xcore.xsplit1.lp2)
.save i(l.xcore.xinter2.lp1) i(l.xcore.xinter2.lp2) i(l.xcore.xsplit2.lp1) i(l.xcore.xsplit2.lp2)
.save i(l.xcore.xbalun.la1p1) i(l.xcore.xbalun.la1p2) i(l.xcore.xbalun.lb1p1) i(l.xcore.xbalun.lb1p2)
.save i(l.xcore.xbalun.la2p1) i(l.xcore.xbalun.la2p2) i(l.xcore.xbalun.lb2p1) i(l.xcore.xbalun.lb2p2)

.control
tran 10p 500n 0 20p

* collector currents
let c1 = i(l.xcore.xinter1.lp1)
let c2 = i(l.xcore.xinter1.lp2)
let c3 = i(l.xcore.xsplit1.lp1)
let c4 = i(l.xcore.xsplit1.lp2)
let c5 = i(l.xcore.xinter2.lp1)
let c6 = i(l.xcore.xinter2.lp2)
let c7 = i(l.xcore.xsplit2.lp1)
let c8 = i(l.xcore.xsplit2.lp2)
let c9 = i(l.xcore.xbalun.la1p1)
let c10 = i(l.xcore.xbalun.la1p2)
let c11 = i(l.xcore.xbalun.lb1p1)
let c12 = i(l.xcore.xbalun.lb1p2)
let c13 = i(l.xcore.xbalun.la2p1)
let c14 = i(l.xcore.xbalun.la2p2)
let c15 = i(l.xcore.xbalun.lb2p1)
let c16 = i(l.xcore.xbalun.lb2p2)

* Each segment is judged against its own last value, so the deviation of
* every current is a relative distance that is 1 before the edge and 0 at
* the segment's end. Its last crossing of 0.05 is the last exit from the band.
let segment = 1
while segment <= 2
  let start = 0
  if segment = 2
    let start = second
  end
  let finish = start + 200e-9
  let edge = -1
  let last = -1
  let vbedge = -1
  let vbend = -1
  let vbin = -1
  let fcoff = -1
  meas tran edge when v(en)=$&half rise=1 from=$&start to=$&finish
  let worst = 0*c1
  foreach name c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16
    let settled = -1
    let deviation = 0*c1 + 1
    meas tran settled find $name at=$&finish
    let deviation = abs($name/settled - 1)
    let worst = (worst + deviation + abs(worst - deviation))/2
  end
  meas tran last when worst=0.05 cross=last from=$&start to=$&finish
  meas tran fcoff when v(fc)=$&half fall=1 from=$&start to=$&finish
  meas tran vbedge find v(xcore.vb1) at=$&fcoff
  meas tran vbend find v(xcore.vb1) at=$&finish
  let vbdeviation = abs(v(xcore.vb1) - vbend)
  meas tran vbin when vbdeviation=2e-3 cross=last from=$&start to=$&finish
  if (edge > start) and (last > edge) and (fcoff > edge) and (vbin > edge)
    let settle_ns = (last - edge)*1e9
    let fc_ns = (fcoff - edge)*1e9
    let vb_settle_ns = (vbin - edge)*1e9
    let vb_release_mv = (vbedge - vbend)*1e3
    print settle_ns
    print fc_ns
    print vb_settle_ns
    print vb_release_mv
  else
    echo "settle_ns = failed, a measure found no point in segment $&segment"
  end
  let segment = segment + 1
end
.endc
.end
