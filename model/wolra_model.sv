// =============================================================================
// wolra_model.sv  Real-number model of the word-line drive
// =============================================================================

`timescale 1ps / 1ps

module wolra_model;

  import wolra_morac::*;

  // ---------------------------------------------------------------------------
  // Word schedule
  // ---------------------------------------------------------------------------

  localparam real QUIET_PERIOD     = 500e-9;
  localparam real QUIET_INPUT      = 50e-9;
  localparam real QUIET_INPUT_FALL = 200e-9;
  localparam real FAST_PERIOD      = 100e-9;
  localparam real FAST_INPUT       = 12.5e-9;
  localparam real FAST_INPUT_FALL  = 62.5e-9;
  localparam int  STEP_PS          = 10;
  localparam real SPECTRUM_TOP     = 200e6;

  real vdd, kp_quiet, vtp_quiet, kp_fast, vtp_fast, cl, tf_quiet, tf_fast, delay_quiet, delay_fast;
  real qg_quiet, qg_fast;

  real supply_current;
  real word_line;

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // A missing or garbled parameter ends the run with an error, to keep the
  // fit from ever running on a default. Only the ramp delays may be negative,
  // since a fast ramp's extrapolated start can lead the input's 50% point.

  function automatic real parameter_value(input string name, input bit may_be_zero, input bit signed_value = 0);
    string text, rest;
    real value;
    int count;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "missing parameter +%s=", name);
    count = $sscanf(text, "%f%s", value, rest);
    if (count != 1) $fatal(1, "garbled parameter +%s=%s", name, text);
    if ((value < 0.0 && !signed_value) || (value == 0.0 && !may_be_zero) || value != value)
      $fatal(1, "parameter +%s=%s out of range", name, text);
    return value;
  endfunction

  // ---------------------------------------------------------------------------
  // One word
  // ---------------------------------------------------------------------------
  // The MORAC pulse is scaled to bring C_L exactly to VDD, because its own
  // area differs from C_L VDD and stayed under 90% of it at ss_cold and
  // sf_hot. The pull-up's gate charge is drawn from VDDD at once when the
  // input falls.

  task automatic read_word(input string mode, input real k_p, input real v_tp, input real fall,
                           input real delay, input real gate_charge, input real period, input real input_at,
                           input real input_fall_at);
    real p, s_f, t_on, t_sat, t_end, peak, scale, charge, drawn, now, latency, rule, pulse, corner;
    bit  recharged;
    p       = -v_tp / vdd;
    s_f     = -1.0 / fall;
    t_on    = t_pon(p, s_f);
    t_sat   = t_psl(k_p, vdd, p, s_f, cl);
    t_end   = t_tw(k_p, vdd, p, s_f, cl);
    peak    = I_p(k_p, vdd, p, s_f, cl);
    scale   = cl * vdd / q_morac(t_on, t_sat, t_end, peak);

    charge    = 0.0;
    drawn     = 0.0;
    latency   = -1.0;
    recharged = 0;
    if (input_at + delay + t_end > period)
      $fatal(1, "%s word: the pulse ends at %g s, past the word period", mode, input_at + delay + t_end);

    for (int step = 0; step * STEP_PS * 1e-12 < period; step++) begin
      now = step * STEP_PS * 1e-12;
      supply_current = scale * i_morac(now - input_at - delay, t_on, t_sat, t_end, peak);
      charge += supply_current * STEP_PS * 1e-12;
      word_line = charge / cl > vdd ? vdd : charge / cl;
      if (!recharged && now >= input_fall_at) begin
        supply_current += gate_charge / (STEP_PS * 1e-12);
        recharged = 1;
      end
      drawn += supply_current * STEP_PS * 1e-12;
      if (latency < 0.0 && word_line >= 0.9 * vdd) latency = now - input_at;
      #(STEP_PS);
    end
    if (latency < 0.0) $fatal(1, "%s word: the word line never reaches 90%% of VDD", mode);

    rule   = f_prc(a_l(t_on, t_sat), a_r(t_sat, t_end));
    pulse  = window_corner(input_at + delay, period, t_on, t_sat, t_end, peak, input_fall_at, 0.0, SPECTRUM_TOP);
    corner = window_corner(input_at + delay, period, t_on, t_sat, t_end, scale * peak, input_fall_at, gate_charge,
                           SPECTRUM_TOP);
    $display("case_%s = %0d", mode, case_a(k_p, vdd, p, s_f, cl) ? 1 : 2);
    $display("t_pon_%s_ns = %.4f", mode, t_on * 1e9);
    $display("t_psl_%s_ns = %.4f", mode, t_sat * 1e9);
    $display("t_tw_%s_ns = %.4f", mode, t_end * 1e9);
    $display("i_p_%s_ua = %.4f", mode, peak * 1e6);
    $display("pulse_scale_%s = %.4f", mode, scale);
    $display("corner_rule_%s_mhz = %.4f", mode, rule / 1e6);
    $display("corner_pulse_%s_mhz = %.4f", mode, pulse / 1e6);
    $display("corner_%s_mhz = %.4f", mode, corner / 1e6);
    $display("latency_%s_ns = %.4f", mode, latency * 1e9);
    $display("energy_%s_pj = %.4f", mode, drawn * vdd * 1e12);
  endtask

  initial begin
    vdd         = parameter_value("vdd", 0);
    kp_quiet    = parameter_value("kp_quiet", 0);
    vtp_quiet   = parameter_value("vtp_quiet", 0);
    kp_fast     = parameter_value("kp_fast", 0);
    vtp_fast    = parameter_value("vtp_fast", 0);
    cl          = parameter_value("cl", 0);
    tf_quiet    = parameter_value("tf_quiet", 0);
    tf_fast     = parameter_value("tf_fast", 0);
    delay_quiet = parameter_value("delay_quiet", 1, 1);
    delay_fast  = parameter_value("delay_fast", 1, 1);
    qg_quiet    = parameter_value("qg_quiet", 1);
    qg_fast     = parameter_value("qg_fast", 1);
    if (vtp_quiet >= vdd || vtp_fast >= vdd) $fatal(1, "a threshold at or above VDD never turns on");

    read_word("fast", kp_fast, vtp_fast, tf_fast, delay_fast, qg_fast, FAST_PERIOD, FAST_INPUT, FAST_INPUT_FALL);
    read_word("quiet", kp_quiet, vtp_quiet, tf_quiet, delay_quiet, qg_quiet, QUIET_PERIOD, QUIET_INPUT,
              QUIET_INPUT_FALL);
    $finish;
  end

endmodule
