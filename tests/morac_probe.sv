// =============================================================================
// morac_probe.sv  Prints the MORAC relations for the tests
// =============================================================================

module morac_probe;

  import wolra_morac::*;

  real k_p, v_dd, v_tp, fall, c_l, p, s_f, on, sat, tail, x;

  initial begin
    if (!$value$plusargs("kp=%f", k_p) || !$value$plusargs("vdd=%f", v_dd) || !$value$plusargs("vtp=%f", v_tp)
        || !$value$plusargs("tf=%f", fall) || !$value$plusargs("cl=%f", c_l))
      $fatal(1, "the probe needs +kp +vdd +vtp +tf +cl");
    p    = -v_tp / v_dd;
    s_f  = -1.0 / fall;
    on   = t_pon(p, s_f);
    sat  = t_psl(k_p, v_dd, p, s_f, c_l);
    tail = t_tw(k_p, v_dd, p, s_f, c_l);
    $display("case = %0d", case_a(k_p, v_dd, p, s_f, c_l) ? 1 : 2);
    $display("v_opsl = %.9e", v_opsl(k_p, v_dd, s_f, c_l));
    $display("v_of = %.9e", v_of(k_p, v_dd, p, s_f, c_l));
    $display("t_pon = %.9e", on);
    $display("t_psl = %.9e", sat);
    $display("t_tw = %.9e", tail);
    $display("I_p = %.9e", I_p(k_p, v_dd, p, s_f, c_l));
    $display("a_l = %.9e", a_l(on, sat));
    $display("a_r = %.9e", a_r(sat, tail));
    $display("f_prc = %.9e", f_prc(a_l(on, sat), a_r(sat, tail)));
    $display("f_prc_swapped = %.9e", f_prc(a_r(sat, tail), a_l(on, sat)));
    $display("q_morac = %.9e", q_morac(on, sat, tail, I_p(k_p, v_dd, p, s_f, c_l)));
    $display("corner = %.9e", window_corner(50e-9, 500e-9, on, sat, tail, I_p(k_p, v_dd, p, s_f, c_l),
                                            200e-9, 0.0, 200e6));
    for (int index = -4; index <= 12; index++) begin
      x = index * 0.25;
      $display("erf_%0d = %.9e", index + 4, erf(x));
    end
  end

endmodule
