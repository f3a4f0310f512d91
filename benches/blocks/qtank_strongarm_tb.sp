qtank_strongarm block testbench
* ======================================================================
* qtank_strongarm_tb.sp   comparator offset, decision time and idle current
* ======================================================================

* Run this deck from its own folder, because ngspice reads the .spiceinit
* that sets ngbehavior=hsa for the kit's models only from there.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../build/xschem/qtank_strongarm.spice

.temp 27
.param vdd = 1.8
.param vcm = 1.1

* ----------------------------------------------------------------------
* supply with 20 mV of 100 MHz ripple
* ----------------------------------------------------------------------
vsup   vdd     0        dc {vdd} sin({vdd} 20m 100meg)
vidd   vdd     vdd_dut  0

* ----------------------------------------------------------------------
* inputs behind the detector's hold capacitors
* ----------------------------------------------------------------------
* The series resistance is kept at 200 ohm so that kickback from one
* decision has settled before the next one in the 4 ns offset ramp.
vcm    cm      0        {vcm}
vmid   mid     0        {vdd/2}
vdif   dif_pwl 0        pwl(0 -10m 50n -10m 50.1n 2m 90n 2m 90.1n -2m 130n -2m 130.1n 10m
+                            170n -10m 570n 10m)
vos    dif     dif_pwl  0
bsig   sig_src 0        v = v(cm) + v(dif)/2
bref   ref_src 0        v = v(cm) - v(dif)/2
rsig   sig_src sig      200
rref   ref_src ref      200
xcsig  sig     0        sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
xcref  ref     0        sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1

* ----------------------------------------------------------------------
* clock: four 20 ns decisions as in the search, then a 4 ns ramp clock
* ----------------------------------------------------------------------
vclk   clk_src 0        pulse(0 {vdd} 20n 100p 100p 19.9n 40n 4)
vramp  clk_ramp 0       pulse(0 {vdd} 171n 100p 100p 1.9n 4n)
bclk   clk_sum 0        v = max(v(clk_src), v(clk_ramp))
rclk   clk_sum cmp_clk  500
xdut   sig ref cmp_clk flag vdd_dut 0 qtank_strongarm
cflag  flag    0        5f

.control
set num_threads=1
save v(flag) v(cmp_clk) v(dif) v(mid) i(vidd)

* ----------------------------------------------------------------------
* offset ramp over fixed seeds
* ----------------------------------------------------------------------
* Each sample reloads the circuit, so results are kept in shell
* variables, which outlive the plots.
set offsets = ( )
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  setseed $seed
  mc_source
  tran 20p 570n 170n
  let mid_value = v(mid)[0]
  set vmid = "$&mid_value"
  let tflip = -1
  meas tran tflip when v(flag)=$vmid rise=1 from=171n
  if tflip < 0
    echo offset ramp of seed $seed found no decision
    quit 1
  end
  meas tran vflip find v(dif) at=tflip
  let offset_mv = vflip*1e3
  set offsets = ( $offsets "($&offset_mv)" )
  set last_offset = "$&vflip"
end
setplot new
compose offset values $offsets
let samples = length(offset)
let offset_mean_mv = mean(offset)
let offset_sigma_mv = sqrt(mean((offset - offset_mean_mv)^2)*samples/(samples - 1))
let offset_worst_mv = vecmax(abs(offset))
print offset
print samples offset_mean_mv offset_sigma_mv offset_worst_mv

* ----------------------------------------------------------------------
* decision time and idle current, last sample at its own offset
* ----------------------------------------------------------------------
alter vos dc = $last_offset
tran 20p 170n
meas tran idle avg i(vidd) from=70n to=80n
meas tran dt2 trig v(cmp_clk) val=$vmid rise=2 targ v(flag) val=$vmid td=60n rise=1
meas tran dtf trig v(cmp_clk) val=$vmid rise=3 targ v(flag) val=$vmid td=100n fall=1
meas tran dt10 trig v(cmp_clk) val=$vmid rise=4 targ v(flag) val=$vmid td=140n rise=1
* The idle mean is taken as a magnitude, because the supply ripple
* leaves a residue of about 1 nA of either sign.
let idd_clk_low_na = abs(idle)*1e9
let decision_time_2mv_ns = dt2*1e9
let decision_time_fall_2mv_ns = dtf*1e9
let decision_time_10mv_ns = dt10*1e9
print idd_clk_low_na decision_time_2mv_ns decision_time_fall_2mv_ns decision_time_10mv_ns
.endc
.end
