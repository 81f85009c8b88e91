// ----------------------------------------------------------------------------
// osc.va   Fitted LC oscillator as an excess-phase integrator
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module dentil_osc(vctrl, vdd_osc, band0, band1, band2, amp0, amp1, amp2, amp3, p0, p1, p2, p3,
                  hold, fextra, phase, fdiv, peak);

  input  vctrl, vdd_osc, band0, band1, band2, amp0, amp1, amp2, amp3, p0, p1, p2, p3, hold, fextra;
  output phase, fdiv, peak;
  electrical vctrl, vdd_osc, band0, band1, band2, amp0, amp1, amp2, amp3, p0, p1, p2, p3, hold, fextra;
  electrical phase, fdiv, peak;

  // ----------------------------------------------------------------------------
  // Parameters
  // ----------------------------------------------------------------------------

  parameter real fref      = 100e6;
  parameter real vnom      = 1.8;
  parameter real pushing   = 10e6;
  parameter real vth       = 0.5;
  parameter real fscale    = 1e9;       // fextra and fdiv in GHz

  // Tuning curves on a grid of seven vctrl points from vlow in steps of vstep
  parameter real vlow      = 0.3;
  parameter real vstep     = 0.2;
  parameter real f0_0 = 2.2e9, f0_1 = 2.2e9, f0_2 = 2.2e9, f0_3 = 2.2e9, f0_4 = 2.2e9, f0_5 = 2.2e9, f0_6 = 2.2e9;
  parameter real f1_0 = 2.3e9, f1_1 = 2.3e9, f1_2 = 2.3e9, f1_3 = 2.3e9, f1_4 = 2.3e9, f1_5 = 2.3e9, f1_6 = 2.3e9;
  parameter real f2_0 = 2.3e9, f2_1 = 2.3e9, f2_2 = 2.3e9, f2_3 = 2.3e9, f2_4 = 2.3e9, f2_5 = 2.3e9, f2_6 = 2.3e9;
  parameter real f3_0 = 2.4e9, f3_1 = 2.4e9, f3_2 = 2.4e9, f3_3 = 2.4e9, f3_4 = 2.4e9, f3_5 = 2.4e9, f3_6 = 2.4e9;
  parameter real f4_0 = 2.5e9, f4_1 = 2.5e9, f4_2 = 2.5e9, f4_3 = 2.5e9, f4_4 = 2.5e9, f4_5 = 2.5e9, f4_6 = 2.5e9;
  parameter real f5_0 = 2.5e9, f5_1 = 2.5e9, f5_2 = 2.5e9, f5_3 = 2.5e9, f5_4 = 2.5e9, f5_5 = 2.5e9, f5_6 = 2.5e9;
  parameter real f6_0 = 2.6e9, f6_1 = 2.6e9, f6_2 = 2.6e9, f6_3 = 2.6e9, f6_4 = 2.6e9, f6_5 = 2.6e9, f6_6 = 2.6e9;
  parameter real f7_0 = 2.7e9, f7_1 = 2.7e9, f7_2 = 2.7e9, f7_3 = 2.7e9, f7_4 = 2.7e9, f7_5 = 2.7e9, f7_6 = 2.7e9;

  // Tank peak by amplitude code in the measured band, scaled to other bands by frequency
  parameter real a0  = 0.6, a1  = 0.65, a2  = 0.7, a3  = 0.75, a4  = 0.8, a5  = 0.85, a6  = 0.9, a7  = 0.95;
  parameter real a8  = 1.0, a9  = 1.05, a10 = 1.1, a11 = 1.15, a12 = 1.2, a13 = 1.25, a14 = 1.3, a15 = 1.35;
  parameter real famp      = 2.4e9;
  parameter real amp_power = 1.85;

  real band, ratio, x, fraction, low, high, fosc, rate, peak_value;
  real g0, g1, g2, g3, g4, g5, g6;
  integer index, code;

  analog begin

    // ----------------------------------------------------------------------------
    // Codes
    // ----------------------------------------------------------------------------

    band  = (V(band0) > vth ? 1 : 0) + (V(band1) > vth ? 2 : 0) + (V(band2) > vth ? 4 : 0);
    code  = (V(amp0) > vth ? 1 : 0) + (V(amp1) > vth ? 2 : 0) + (V(amp2) > vth ? 4 : 0) + (V(amp3) > vth ? 8 : 0);
    ratio = 16 + (V(p0) > vth ? 1 : 0) + (V(p1) > vth ? 2 : 0) + (V(p2) > vth ? 4 : 0) + (V(p3) > vth ? 8 : 0);

    // ----------------------------------------------------------------------------
    // Frequency
    // ----------------------------------------------------------------------------

    if (band < 0.5) begin
      g0 = f0_0; g1 = f0_1; g2 = f0_2; g3 = f0_3; g4 = f0_4; g5 = f0_5; g6 = f0_6;
    end else if (band < 1.5) begin
      g0 = f1_0; g1 = f1_1; g2 = f1_2; g3 = f1_3; g4 = f1_4; g5 = f1_5; g6 = f1_6;
    end else if (band < 2.5) begin
      g0 = f2_0; g1 = f2_1; g2 = f2_2; g3 = f2_3; g4 = f2_4; g5 = f2_5; g6 = f2_6;
    end else if (band < 3.5) begin
      g0 = f3_0; g1 = f3_1; g2 = f3_2; g3 = f3_3; g4 = f3_4; g5 = f3_5; g6 = f3_6;
    end else if (band < 4.5) begin
      g0 = f4_0; g1 = f4_1; g2 = f4_2; g3 = f4_3; g4 = f4_4; g5 = f4_5; g6 = f4_6;
    end else if (band < 5.5) begin
      g0 = f5_0; g1 = f5_1; g2 = f5_2; g3 = f5_3; g4 = f5_4; g5 = f5_5; g6 = f5_6;
    end else if (band < 6.5) begin
      g0 = f6_0; g1 = f6_1; g2 = f6_2; g3 = f6_3; g4 = f6_4; g5 = f6_5; g6 = f6_6;
    end else begin
      g0 = f7_0; g1 = f7_1; g2 = f7_2; g3 = f7_3; g4 = f7_4; g5 = f7_5; g6 = f7_6;
    end

    // Outside the grid the end segments are extended.
    x = (V(vctrl) - vlow) / vstep;
    index = floor(x);
    if (index < 0)
      index = 0;
    if (index > 5)
      index = 5;
    fraction = x - index;
    case (index)
      0: begin low = g0; high = g1; end
      1: begin low = g1; high = g2; end
      2: begin low = g2; high = g3; end
      3: begin low = g3; high = g4; end
      4: begin low = g4; high = g5; end
      default: begin low = g5; high = g6; end
    endcase
    fosc = low + fraction * (high - low) + pushing * (V(vdd_osc) - vnom);

    // ----------------------------------------------------------------------------
    // Excess phase against N fref
    // ----------------------------------------------------------------------------

    // The total phase reaches 2 pi x 5e4 rad in 20 us, where the solver's
    // relative tolerance loses whole cycles, so only the excess over N fref is
    // integrated. It stays small in lock. While hold is high the phase is frozen.
    rate = `M_TWO_PI * (fosc + fscale * V(fextra) - ratio * fref);
    if (V(hold) > vth)
      rate = 0;
    I(phase) <+ 1e-12 * (ddt(V(phase)) - rate);

    V(fdiv) <+ fosc / ratio / fscale;

    // ----------------------------------------------------------------------------
    // Amplitude
    // ----------------------------------------------------------------------------

    case (code)
      0: peak_value = a0;    1: peak_value = a1;    2: peak_value = a2;    3: peak_value = a3;
      4: peak_value = a4;    5: peak_value = a5;    6: peak_value = a6;    7: peak_value = a7;
      8: peak_value = a8;    9: peak_value = a9;   10: peak_value = a10;  11: peak_value = a11;
     12: peak_value = a12;  13: peak_value = a13;  14: peak_value = a14;  default: peak_value = a15;
    endcase
    V(peak) <+ peak_value * pow((low + high) / 2 / famp, amp_power);

  end

endmodule
