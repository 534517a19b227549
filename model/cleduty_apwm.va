// ------------------------------------------------------------------------------
// cleduty_apwm.va    Behavioural model of the Cleduty modulator loop
// ------------------------------------------------------------------------------
//
// Continuous time only: the comparator is a bistable state equation and its
// delay a lag, because OpenVAF compiles cross, timer, transition, idtmod and
// absdelay but ngspice then runs them wrongly. Every parameter is a block
// figure at one corner, as measure.model takes them from the block benches.

`include "constants.vams"
`include "disciplines.vams"

module cleduty_apwm(inp, inn, pwm, vdd, vss);
  inout inp, inn, pwm, vdd, vss;
  electrical inp, inn, pwm, vdd, vss;

  // virtual grounds, integrator outputs, OTA state, latch state, delay lag, output step
  electrical vgp, vgn, outp, outn, amp, latch, lag, step;

  // ============================================================================
  // Parameters
  // ============================================================================

  // integrator
  parameter real r_in       = 16e3    from (0:inf);   // Rin with its series test gate, ohm
  parameter real r_dac      = 16e3    from (0:inf);   // Rdac, ohm
  parameter real v_dac_high = 1.15;                   // DAC switch node on vrefp, V
  parameter real v_dac_low  = 0.65;                   // DAC switch node on vrefn, V
  parameter real c_int      = 5e-12   from (0:inf);   // integrating capacitor, F
  parameter real c_vg       = 0       from [0:inf);   // other load of each virtual ground, F
  parameter real a0         = 1e4     from (1:inf);   // OTA DC gain
  parameter real gbw        = 75e6    from (0:inf);   // OTA gain-bandwidth with its loads, Hz
  parameter real vocm       = 1.0;                    // output common mode, V

  // comparator, differential at its input, and its delay to the DAC switch nodes
  parameter real trip_hi    = 0.264;                  // pwm rises above this, V
  parameter real trip_lo    = -0.264;                 // pwm falls below this, V
  parameter real delay_rise = 3e-9    from (0:inf);   // s
  parameter real delay_fall = 3e-9    from (0:inf);   // s

  // Shape of the state equations, not of the circuit. The latch flips within a
  // few tens of picoseconds of a trip point, sharp squares the latch and the
  // lag, and the output step follows the lag's zero crossing by about tau_step.
  localparam real gain      = 10;
  localparam real tau_latch = 0.1e-12;
  localparam real steep     = 10;
  localparam real sharp     = 50;
  localparam real tau_step  = 20e-12;

  // Node scales, chosen so that every state holds near a nanocoulomb, well
  // above the default chgtol, and the truncation-error control sees it. With
  // states near a picocoulomb the steps grew across the edges, and the tone
  // record's SNDR fell to 54 dB.
  localparam real g_latch   = 1e4;
  localparam real g_amp     = 1;
  localparam real c_lag     = 1e-9;
  localparam real g_step    = 1e2;

  real fold, centre, half, drive, side, lag_time, state, level_p, level_n;

  analog begin

    // ==========================================================================
    // Integrator
    // ==========================================================================

    I(inp, vgp)  <+ V(inp, vgp)/r_in;
    I(inn, vgn)  <+ V(inn, vgn)/r_in;
    I(vgp, outn) <+ c_int*ddt(V(vgp, outn));
    I(vgn, outp) <+ c_int*ddt(V(vgn, outp));
    I(vgp, vss)  <+ c_vg*ddt(V(vgp, vss));
    I(vgn, vss)  <+ c_vg*ddt(V(vgn, vss));

    // one pole: amp = a0 (vgp - vgn) / (1 + s a0 / (2 pi gbw))
    I(amp, vss)  <+ g_amp*(ddt(V(amp, vss))/(`M_TWO_PI*gbw) + V(amp, vss)/a0 - V(vgp, vgn));
    V(outp, vss) <+ vocm + V(amp, vss)/2;
    V(outn, vss) <+ vocm - V(amp, vss)/2;

    // ==========================================================================
    // Comparator
    // ==========================================================================

    // The latch state s settles on s = tanh(gain (s + drive)). Its low branch
    // ends at drive = fold, so drive is scaled to reach fold exactly at trip_hi
    // and -fold at trip_lo.
    fold   = sqrt(1 - 1/gain) - ln(sqrt(gain) + sqrt(gain - 1))/gain;
    centre = (trip_hi + trip_lo)/2;
    half   = (trip_hi - trip_lo)/2;
    drive  = fold*(V(outp, outn) - centre)/half;
    I(latch, vss) <+ g_latch*(ddt(tau_latch*V(latch, vss)) + V(latch, vss)
                              - tanh(gain*(V(latch, vss) + drive)));

    // The lag slews from one rail towards the latch's side at one unit per
    // lag_time, so it crosses zero lag_time after a flip. A straight ramp is
    // integrated exactly at any time step, where an exponential lag moved with
    // the step size. The latch itself rests short of the rails near a trip
    // point, so the lag follows its squared side.
    side     = tanh(sharp*V(latch, vss));
    lag_time = max(delay_fall + (delay_rise - delay_fall)*(1 + side)/2 - tau_step, tau_step);
    I(lag, vss) <+ c_lag*(ddt(V(lag, vss)) - tanh(steep*(side - V(lag, vss)))/lag_time);
    I(step, vss) <+ g_step*(ddt(tau_step*V(step, vss)) + V(step, vss) - tanh(sharp*V(lag, vss)));
    state = (1 + V(step, vss))/2;

    // ==========================================================================
    // DAC and pwm
    // ==========================================================================

    // pwm high puts the p side on vrefn
    level_p = v_dac_high + (v_dac_low - v_dac_high)*state;
    level_n = v_dac_low + (v_dac_high - v_dac_low)*state;
    I(vgp, vss) <+ (V(vgp, vss) - level_p)/r_dac;
    I(vgn, vss) <+ (V(vgn, vss) - level_n)/r_dac;
    V(pwm, vss) <+ V(vdd, vss)*state;

    // ==========================================================================
    // Power-up state
    // ==========================================================================

    // At time zero, the operating point of every analysis, the comparator is
    // held low and the integrator outputs at vocm. Without it the operating
    // point is the loop's balanced state, which a transient can hold
    // indefinitely. Holding the lag too keeps its saturated slew term from
    // leaving Newton a singular matrix.
    if ($abstime <= 0) begin
      I(latch, vss) <+ 1e3*g_latch*(V(latch, vss) + 1);
      I(lag, vss)   <+ 1e3*c_lag/tau_step*(V(lag, vss) + 1);
      I(step, vss)  <+ 1e3*g_step*(V(step, vss) + 1);
      I(amp, vss)   <+ 1e3*g_amp*V(amp, vss);
    end
  end
endmodule
