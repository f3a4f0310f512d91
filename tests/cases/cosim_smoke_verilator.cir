qtank_seq in d_cosim through Verilator with a code comparator for flag
* -----------------------------------------------------------------------------
* cosim_smoke_verilator.cir    Sequencer search through d_cosim and Verilator
* -----------------------------------------------------------------------------

* Flag rises once the trial code reaches onset_code, so a search with the
* default back-off of 16 must end at onset 31 and code 31 - floor(31*16/32)
* = 16. Above 63 flag stays low, which gives onset 64 and error.
.param onset_code = 31
.param vdd        = 1.8
.csparam half     = {vdd/2}

* --- Stimulus ---------------------------------------------------------------

vclk   clk_a     0  pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vrst   rst_a     0  pwl(0 0  100n 0  100.1n {vdd})
vtest  test_en_a 0  pwl(0 0  200n 0  200.1n {vdd})

* --- Inputs to the sequencer ------------------------------------------------

aclk   [clk_a rst_a test_en_a] [clk rst_n test_en] to_digital
aflag  [code_a]                [flag]              code_comparator

.model to_digital      adc_bridge(in_low={vdd/2} in_high={vdd/2}
+                                 rise_delay=10p fall_delay=10p)
.model code_comparator adc_bridge(in_low={onset_code-0.5} in_high={onset_code-0.5}
+                                 rise_delay=10p fall_delay=10p)

* --- Sequencer --------------------------------------------------------------

* The wrapper qtank_seq_cosim has one input and one output vector, each MSB
* first, so the nets are in the same order as for Icarus. The library path
* needs "./" because dlopen() does not search the current folder.
aseq [clk rst_n test_en flag]
+    [q5 q4 q3 q2 q1 q0 test kick hold_rst cmp_clk done error o6 o5 o4 o3 o2 o1 o0]
+    sequencer
.model sequencer d_cosim(simulation="./qtank_seq_cosim.so" delay=10p)

* --- Outputs ----------------------------------------------------------------

aout [q5 q4 q3 q2 q1 q0 test kick hold_rst cmp_clk done error o6 o5 o4 o3 o2 o1 o0]
+    [q5_a q4_a q3_a q2_a q1_a q0_a test_a kick_a hold_rst_a cmp_clk_a done_a error_a
+     o6_a o5_a o4_a o3_a o2_a o1_a o0_a]
+    to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                           t_rise=100p t_fall=100p)

* Trial code in volts, one volt a step
bcode code_a 0 v = (32*v(q5_a) + 16*v(q4_a) + 8*v(q3_a) + 4*v(q2_a)
+                   + 2*v(q1_a) + v(q0_a)) / {vdd}
rcode code_a 0 1meg

.control
set num_threads=1
save q5_a q4_a q3_a q2_a q1_a q0_a done_a error_a o6_a o5_a o4_a o3_a o2_a o1_a o0_a
tran 100p 9u

* Final logic levels, named apart from the digital nets
meas tran level_q5     find v(q5_a)    at=9u
meas tran level_q4     find v(q4_a)    at=9u
meas tran level_q3     find v(q3_a)    at=9u
meas tran level_q2     find v(q2_a)    at=9u
meas tran level_q1     find v(q1_a)    at=9u
meas tran level_q0     find v(q0_a)    at=9u
meas tran level_o6     find v(o6_a)    at=9u
meas tran level_o5     find v(o5_a)    at=9u
meas tran level_o4     find v(o4_a)    at=9u
meas tran level_o3     find v(o3_a)    at=9u
meas tran level_o2     find v(o2_a)    at=9u
meas tran level_o1     find v(o1_a)    at=9u
meas tran level_o0     find v(o0_a)    at=9u
meas tran level_done   find v(done_a)  at=9u
meas tran level_error  find v(error_a) at=9u

let qcode_final = 32*(level_q5 gt half) + 16*(level_q4 gt half) + 8*(level_q3 gt half)
+               + 4*(level_q2 gt half) + 2*(level_q1 gt half) + (level_q0 gt half)
let onset_final = 64*(level_o6 gt half) + 32*(level_o5 gt half) + 16*(level_o4 gt half)
+               + 8*(level_o3 gt half) + 4*(level_o2 gt half) + 2*(level_o1 gt half)
+               + (level_o0 gt half)
let done_final  = level_done gt half
let error_final = level_error gt half
print qcode_final onset_final done_final error_final
.endc

.end
