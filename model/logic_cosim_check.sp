Dentil logic clocked in d_cosim

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VREF    ref      0  PULSE(0 1.8 0 0.1n 0.1n 4.9n 10n)
VDIV    div      0  PULSE(0 1.8 1n 0.1n 0.1n 3.23n 6.667n)
VRST    rst      0  PWL(0 0 50n 0 50.1n 1.8)
VZERO   zero     0  0

* Write 0x03 to address 0 (start, auto-relock), sampled at the 110 ns edge, then read address 1
VWE     we       0  PWL(0 0 102n 0 102.1n 1.8 112n 1.8 112.1n 0)
VWDATA  wdata    0  PWL(0 0 102n 0 102.1n 1.8 112n 1.8 112.1n 0)
VADDR   addr0    0  PWL(0 0 200n 0 200.1n 1.8)

ABRIN   [ref rst div zero zero zero we addr0 zero zero zero wdata wdata zero zero zero zero zero zero]
+       [d_ref d_rst d_div d_amp_hi d_pump_act d_near d_we d_a0 d_a1 d_a2 d_a3
+        d_w0 d_w1 d_w2 d_w3 d_w4 d_w5 d_w6 d_w7]  to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

* ----------------------------------------------------------------------------
* Logic, bits listed from the top of each vector down
* ----------------------------------------------------------------------------
ALOGIC  [d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_a3 d_a2 d_a1 d_a0 d_we d_near d_pump_act d_amp_hi d_div d_rst d_ref]
+       [r7 r6 r5 r4 r3 r2 r1 r0 req_err cal_done range_err lol lock pump_en samp_en
+        p3 p2 p1 p0 dz_en cal_en vcal2 vcal1 vcal0 cp4 cp3 cp2 cp1 cp0 gm4 gm3 gm2 gm1 gm0
+        amp3 amp2 amp1 amp0 band2 band1 band0 en]  logic
.model logic d_cosim simulation="./logic_cosim.so"

ABROUT  [en cal_en r0 r1 r2 r3 r4 r5 r6 r7 amp0 amp1 amp2 amp3 p0 p1 p2 p3]
+       [a_en a_cal_en a_r0 a_r1 a_r2 a_r3 a_r4 a_r5 a_r6 a_r7 a_amp0 a_amp1 a_amp2 a_amp3 a_p0 a_p1 a_p2 a_p3]  to_analog
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p

.control
set num_threads=1
tran 0.1n 1.5u
meas tran en_before find v(a_en) at=100n
meas tran en_after find v(a_en) at=150n
meas tran cal_en_after find v(a_cal_en) at=150n
let rdata = v(a_r0) + 2 * v(a_r1) + 4 * v(a_r2) + 8 * v(a_r3) + 16 * v(a_r4) + 32 * v(a_r5) + 64 * v(a_r6) + 128 * v(a_r7)
let amplitude = v(a_amp0) + 2 * v(a_amp1) + 4 * v(a_amp2) + 8 * v(a_amp3)
let divider = v(a_p0) + 2 * v(a_p1) + 4 * v(a_p2) + 8 * v(a_p3)
meas tran control_read find rdata at=150n
meas tran ratio_read find rdata at=300n
meas tran amp_code find amplitude at=1.4u
meas tran p_code find divider at=1.4u
echo "en_before = $&en_before"
echo "en_after = $&en_after"
echo "cal_en_after = $&cal_en_after"
echo "control_read = $&control_read"
echo "ratio_read = $&ratio_read"
echo "amp_code = $&amp_code"
echo "p_code = $&p_code"
.endc
.end
