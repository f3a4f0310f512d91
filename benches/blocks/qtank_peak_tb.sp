qtank_peak block testbench
* ======================================================================
* qtank_peak_tb.sp   peak detector with comparator on a live tank
* ======================================================================

* Run this deck from its own folder, because ngspice reads the .spiceinit
* that sets ngbehavior=hsa for the kit's models only from there.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/qtank_peak.spice
.include ../../build/xschem/qtank_strongarm.spice

.temp 27
.param vdd = 1.8

* ----------------------------------------------------------------------
* supply with 20 mV of 100 MHz ripple, DUT currents through vidd and
* the tank pins
* ----------------------------------------------------------------------
vsup   vdd     0        dc {vdd} sin({vdd} 20m 100meg)
vidd   vdd     vdd_dut  0
vmid   mid     0        {vdd/2}

* ----------------------------------------------------------------------
* tank: coil halves, centre tap on VDD, 2.2 pF MIM
* ----------------------------------------------------------------------
l1     tp_l    vdd      0.9375n
r1     tp_l    tp       2.30
l2     vdd     tn_l     0.9375n
r2     tn_l    tn       2.30
k12    l1      l2       0.6
xctank tp      tn       sky130_fd_pr__cap_mim_m3_1 w=33 l=33 mf=1 m=1

* input stage bias through the coil halves
igmp   tp      0        1m
igmn   tn      0        1m

* ----------------------------------------------------------------------
* behavioural negative conductance, bench only
* ----------------------------------------------------------------------
* gneg is in mS. The cubic term limits the oscillating trial near
* 100 mV per side, and 2.37 mS leaves a loaded Q near 24. The cube is
* written as a product because ngspice returns (-x)^3 as +x^3.
vgneg  gneg    0        pwl(0 2.37 3560n 2.37 3560.1n 3.9 4680n 3.9 4680.1n 2.37)
vgcub  gcub    0        pwl(0 0 3560n 0 3560.1n 15m 4680n 15m 4680.1n 0)
bneg   tp      tn       i = -v(gneg)*1e-3*v(tp,tn) + v(gcub)*v(tp,tn)*v(tp,tn)*v(tp,tn)

* ----------------------------------------------------------------------
* sine drive through 5 kohm per side
* ----------------------------------------------------------------------
* Source amplitude in volts: 15 mV per side in trial 3, a 100 mV step,
* then a staircase for the threshold.
vamp   amp     0        pwl(0 0 2440n 0 2440.1n 0.35 3560n 0.35 3560.1n 0
+                            5850n 0 5850.1n 2.35 6050n 2.35 6050.1n 0
+                            6150n 0 6150.1n 0.47 6300n 0.47 6300.1n 0.71
+                            6450n 0.71 6450.1n 0.94 6600n 0.94 6600.1n 1.18
+                            6750n 1.18 6750.1n 1.41 6900n 1.41 6900.1n 1.65 7050n 1.65)
bdrv   drv_p   drv_n    v = v(amp)*sin(2*pi*1.95e9*time)
rdrvp  drv_p   tp       5k
rdrvn  drv_n   tn       5k

* ----------------------------------------------------------------------
* bias: NBIAS from a 10/1 diode carrying 50 uA
* ----------------------------------------------------------------------
ibias  vdd     nbias    50u
xmbias nbias   nbias    0 0 sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+                       nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* ----------------------------------------------------------------------
* sequencer signals, 100 ps edges behind 500 ohm
* ----------------------------------------------------------------------
* TEST rises at 150 ns. Trials start every 1120 ns from 200 ns: HOLD_RST
* for 6 cycles, KICK for one, 48 cycles of wait, CMP_CLK for one. Trial 1
* has no kick. A kick at 40 ns, with TEST low, must not fire.
vtest  test_s  0        pwl(0 0 150n 0 150.1n {vdd})
vhold  hold_s  0        pulse(0 {vdd} 200n 100p 100p 119.9n 1120n 5)
vkick  kick_s  0        pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0
+                            1440n 0 1440.1n {vdd} 1460n {vdd} 1460.1n 0
+                            2560n 0 2560.1n {vdd} 2580n {vdd} 2580.1n 0
+                            3680n 0 3680.1n {vdd} 3700n {vdd} 3700.1n 0
+                            4800n 0 4800.1n {vdd} 4820n {vdd} 4820.1n 0)
vclk   clk_s   0        pulse(0 {vdd} 1300n 100p 100p 19.9n 1120n 5)
rtest  test_s  test     500
rhold  hold_s  hold     500
rkick  kick_s  kick     500
rclk   clk_s   cmp_clk  500

* ----------------------------------------------------------------------
* devices under test, FLAG into a logic input
* ----------------------------------------------------------------------
vitp   tp      tp_dut   0
vitn   tn      tn_dut   0
vict   vdd     ct_dut   0
xdut   tp_dut tn_dut ct_dut test kick hold sig ref nbias vdd_dut 0 qtank_peak
xcmp   sig ref cmp_clk flag vdd_dut 0 qtank_strongarm
cflag  flag    0        5f

* normal-mode copy for the input admittance on TP and TN
vddc   vddc    0        {vdd}
vcp    cp      0        dc {vdd} ac 1
vcn    cn      0        dc {vdd} ac 0
xcap   cp cn vddc 0 0 0 sigc refc nbias vddc 0 qtank_peak

.control
set num_threads=1

* ----------------------------------------------------------------------
* input admittance with TEST low
* ----------------------------------------------------------------------
ac lin 1 1.95g 1.95g
let c_tp_ff = -imag(vcp#branch)/(2*pi*1.95e9)*1e15
let g_tp_us = -real(vcp#branch)*1e6
set c_tp_ff = "$&c_tp_ff"
set g_tp_us = "$&g_tp_us"
alter vcp ac = 0
alter vcn ac = 1
ac lin 1 1.95g 1.95g
let c_tn_ff = -imag(vcn#branch)/(2*pi*1.95e9)*1e15
let g_tn_us = -real(vcn#branch)*1e6
set c_tn_ff = "$&c_tn_ff"
set g_tn_us = "$&g_tn_us"

* ----------------------------------------------------------------------
* trials
* ----------------------------------------------------------------------
save v(tp) v(tn) v(sig) v(ref) v(flag) v(mid) v(xdut.pulse) i(vidd) i(vitp) i(vitn) i(vict)
tran 20p 7050n
let vm = v(mid)[0]
let vd = v(tp) - v(tn)
let vsr = v(sig) - v(ref)
set vmid = "$&vm"

* TEST low
meas tran idle avg i(vidd) from=100n to=140n
let itank = i(vitp) + i(vitn) + i(vict)
meas tran idle_tank avg itank from=100n to=140n
meas tran pulse_low max v(xdut.pulse) from=30n to=100n
* Idle means are taken as magnitudes, because the supply ripple leaves a
* residue of about 1 nA of either sign.
let idd_test_low_na = abs(idle)*1e9
let itank_test_low_na = abs(idle_tank)*1e9
let kick_gate_test_low_v = pulse_low

* trial 1, quiet tank
meas tran sig_hold find v(sig) at=319n
meas tran sig_final avg v(sig) from=1000n to=1290n
let hold_drop_mv = (sig_final - sig_hold)*1e3
let sig_target = sig_final - 2e-3
meas tran t_back when v(sig)=sig_target rise=1 from=320n
let hold_recovery_ns = (t_back - 320e-9)*1e9
meas tran idd_on avg i(vidd) from=1000n to=1290n
let idd_test_high_ua = idd_on*1e6
meas tran dv1 find vsr at=1299n
meas tran f1 find v(flag) at=1315n

* trial 2, kick only
meas tran pulse_t trig v(xdut.pulse) val=$vmid td=1400n rise=1 targ v(xdut.pulse) val=$vmid td=1400n fall=1
meas tran pulse_fall max v(xdut.pulse) from=1459n to=1480n
meas tran ring_hi max vd from=1440n to=1460n
meas tran ring_lo min vd from=1440n to=1460n
meas tran a1_hi max vd from=1445n to=1450n
meas tran a1_lo min vd from=1445n to=1450n
meas tran a2_hi max vd from=1455n to=1460n
meas tran a2_lo min vd from=1455n to=1460n
let kick_pulse_ns = pulse_t*1e9
let kick_gate_on_fall_v = pulse_fall
let kick_ring_mv = max(ring_hi, -ring_lo)/2*1e3
let q_kick = pi*1.95e9*10e-9/ln((a1_hi - a1_lo)/(a2_hi - a2_lo))
meas tran dv2 find vsr at=2419n
meas tran f2 find v(flag) at=2435n

* trial 3, 15 mV ring held through the trial
meas tran r15_hi max vd from=3400n to=3540n
meas tran r15_lo min vd from=3400n to=3540n
let ring15_mv = (r15_hi - r15_lo)/4*1e3
meas tran dv3 find vsr at=3539n
meas tran f3 find v(flag) at=3555n

* trial 4, oscillating tank
meas tran osc_hi max vd from=4560n to=4660n
meas tran osc_lo min vd from=4560n to=4660n
let osc_mv = (osc_hi - osc_lo)/4*1e3
meas tran dv4 find vsr at=4659n
meas tran f4 find v(flag) at=4675n

* trial 5, quiet again after the oscillation
meas tran dv5 find vsr at=5779n
meas tran f5 find v(flag) at=5795n

* response to a 100 mV step and release
meas tran step_hi max vd from=6000n to=6050n
meas tran step_lo min vd from=6000n to=6050n
let step_mv = (step_hi - step_lo)/4*1e3
meas tran t_resp when vsr=0 rise=1 from=5850n
meas tran t_rel when vsr=0 fall=1 from=6050n
let response_ns = (t_resp - 5850e-9)*1e9
let release_ns = (t_rel - 6050e-9)*1e9

* staircase, threshold by interpolation of the settled steps
set amps = ( )
set dvs = ( )
foreach t_end 6300 6450 6600 6750 6900 7050
  let t_hi = $t_end*1e-9 - 1e-9
  let t_lo = $t_end*1e-9 - 21e-9
  let s_hi = -1
  let s_lo = 1
  let s_dv = 1
  meas tran s_hi max vd from=$&t_lo to=$&t_hi
  meas tran s_lo min vd from=$&t_lo to=$&t_hi
  meas tran s_dv avg vsr from=$&t_lo to=$&t_hi
  if (s_hi < 0) | (s_lo > 0) | (s_dv > 0.5)
    echo staircase step ending at $t_end ns was not measured
    quit 1
  end
  let s_amp = (s_hi - s_lo)/4*1e3
  let s_dvm = s_dv*1e3
  set amps = ( $amps "($&s_amp)" )
  set dvs = ( $dvs "($&s_dvm)" )
end

* ----------------------------------------------------------------------
* results
* ----------------------------------------------------------------------
let flag_quiet = f1 gt vm
let flag_kick = f2 gt vm
let flag_ring15 = f3 gt vm
let flag_osc = f4 gt vm
let flag_after = f5 gt vm
let dv_quiet_mv = dv1*1e3
let dv_kick_mv = dv2*1e3
let dv_ring15_mv = dv3*1e3
let dv_osc_mv = dv4*1e3
let dv_after_mv = dv5*1e3
print idd_test_low_na itank_test_low_na idd_test_high_ua kick_gate_test_low_v kick_gate_on_fall_v
print kick_pulse_ns kick_ring_mv q_kick hold_drop_mv hold_recovery_ns
print ring15_mv osc_mv step_mv response_ns release_ns
print flag_quiet flag_kick flag_ring15 flag_osc flag_after
print dv_quiet_mv dv_kick_mv dv_ring15_mv dv_osc_mv dv_after_mv

setplot new
compose amp_mv values $amps
compose dv_mv values $dvs
let n = length(dv_mv)
let threshold_mv = -1
let k = 0
while k < n
  let step_amp = amp_mv[k]
  let step_dv = dv_mv[k]
  echo staircase step $&k: $&step_amp mV per side, SIG - REF $&step_dv mV
  let k = k + 1
end
let k = 1
while k < n
  if (dv_mv[k-1] < 0) & (dv_mv[k] >= 0)
    let threshold_mv = amp_mv[k-1] - dv_mv[k-1]*(amp_mv[k] - amp_mv[k-1])/(dv_mv[k] - dv_mv[k-1])
  end
  let k = k + 1
end
if threshold_mv < 0
  echo threshold not bracketed by the staircase
  quit 1
end
let c_tp_ff = $c_tp_ff
let g_tp_us = $g_tp_us
let c_tn_ff = $c_tn_ff
let g_tn_us = $g_tn_us
print threshold_mv c_tp_ff g_tp_us c_tn_ff g_tn_us
.endc
.end
