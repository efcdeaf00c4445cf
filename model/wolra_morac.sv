// =============================================================================
// wolra_morac.sv  MORAC switching-current relations
// =============================================================================
// Shen and Mikkelsen, "An Analytical Model for Spectral Peak Frequency
// Prediction of Substrate Noise in CMOS Substrates", IEEE Norchip 2013,
// Section II. As in the paper, p = V_tp/V_DD is negative for the PMOS and
// s_f = -1/t_f. Times run from the start of the input ramp.

package wolra_morac;

  localparam real PI    = 3.14159265358979;
  localparam real TAIL  = 0.01;
  localparam int  STEPS = 60;

  // ---------------------------------------------------------------------------
  // Error function
  // ---------------------------------------------------------------------------
  // Abramowitz and Stegun 7.1.26 gives erfc(x) = t P(t) exp(-x^2) within
  // 1.5e-7. The scaled form erfc(x) exp(x^2) = t P(t) is kept so that eq 11
  // can cancel its large exponentials before they overflow.

  function automatic real erfc_scaled(input real x);
    real t;
    t = 1.0 / (1.0 + 0.3275911 * x);
    return t * (0.254829592 + t * (-0.284496736 + t * (1.421413741
               + t * (-1.453152027 + t * 1.061405429))));
  endfunction

  function automatic real erf(input real x);
    real magnitude;
    magnitude = 1.0 - erfc_scaled(x < 0.0 ? -x : x) * $exp(-x * x);
    return x < 0.0 ? -magnitude : magnitude;
  endfunction

  // ---------------------------------------------------------------------------
  // Section II.A
  // ---------------------------------------------------------------------------

  function automatic real t_f(input real s_f);
    return -1.0 / s_f;
  endfunction

  function automatic real t_pon(input real p, input real s_f);
    return p / s_f;
  endfunction

  // eq 9, by bisection: the right side falls and the left rises over [0, 1]
  function automatic real v_opsl(input real k_p, input real v_dd, input real s_f, input real c_l);
    real low, high, middle;
    low  = 0.0;
    high = 1.0;
    for (int step = 0; step < STEPS; step++) begin
      middle = (low + high) / 2.0;
      if (k_p * v_dd / (6.0 * s_f * c_l) * (middle - 1.0) ** 3 > middle) low = middle;
      else high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  // The device leaves saturation after the ramp (case A) when eq 9 has its
  // crossing at or below the final boundary v_out = -p.
  function automatic bit case_a(input real k_p, input real v_dd, input real p, input real s_f, input real c_l);
    return v_opsl(k_p, v_dd, s_f, c_l) <= -p;
  endfunction

  // eq 6
  function automatic real t_psl_a(input real k_p, input real v_dd, input real p, input real s_f, input real c_l);
    return t_f(s_f) - 2.0 * p * c_l / (k_p * v_dd * (1.0 + p) ** 2) + (1.0 + p) / (3.0 * s_f);
  endfunction

  // eq 7
  function automatic real t_tw_a(input real k_p, input real v_dd, input real p, input real s_f, input real c_l);
    return t_psl_a(k_p, v_dd, p, s_f, c_l)
           + $ln((2.0 * (1.0 + p) - TAIL) / TAIL) * c_l / (k_p * v_dd * (1.0 + p));
  endfunction

  // eq 8. The printed form (v_opsl + p)/s_f omits the ramp time t_f.
  function automatic real t_psl_b(input real k_p, input real v_dd, input real p, input real s_f, input real c_l);
    return t_f(s_f) + (v_opsl(k_p, v_dd, s_f, c_l) + p) / s_f;
  endfunction

  // eq 11 in real form, the solution of eq 5 under the ramping gate. As
  // printed, eq 11 takes v_opsl where the overdrive 1 - v_opsl at t_psl
  // belongs, and its erf term matches this solution for neither sign of s_f.
  // Below, b = K_p V_DD t_f / C_L and u is the overdrive V_SG/V_DD + p.
  function automatic real v_of(input real k_p, input real v_dd, input real p, input real s_f, input real c_l);
    real b, scale, u_0, u_f, growth, area;
    b      = -k_p * v_dd / (s_f * c_l);
    scale  = $sqrt(b / 2.0);
    u_0    = 1.0 - v_opsl(k_p, v_dd, s_f, c_l);
    u_f    = 1.0 + p;
    growth = $exp(b * (u_f * u_f - u_0 * u_0) / 2.0);
    area   = $sqrt(PI * b / 8.0) * (growth * erfc_scaled(u_0 * scale) - erfc_scaled(u_f * scale));
    return 1.0 - 1.0 / (growth / u_0 - area);
  endfunction

  // eq 10
  function automatic real t_tw_b(input real k_p, input real v_dd, input real p, input real s_f, input real c_l);
    real v_f;
    v_f = v_of(k_p, v_dd, p, s_f, c_l);
    return t_f(s_f) + ($ln((2.0 * (1.0 + p) - TAIL) / TAIL) - $ln((2.0 * p + 1.0 + v_f) / (1.0 - v_f)))
           * c_l / (k_p * v_dd * (1.0 + p));
  endfunction

  function automatic real t_psl(input real k_p, input real v_dd, input real p, input real s_f, input real c_l);
    return case_a(k_p, v_dd, p, s_f, c_l) ? t_psl_a(k_p, v_dd, p, s_f, c_l) : t_psl_b(k_p, v_dd, p, s_f, c_l);
  endfunction

  function automatic real t_tw(input real k_p, input real v_dd, input real p, input real s_f, input real c_l);
    return case_a(k_p, v_dd, p, s_f, c_l) ? t_tw_a(k_p, v_dd, p, s_f, c_l) : t_tw_b(k_p, v_dd, p, s_f, c_l);
  endfunction

  // Peak current at t_psl. The printed K_p (s_f t_psl + v_t)^2/2 lacks V_DD^2
  // and holds during the ramp only; after it the gate stays at 0 V.
  function automatic real I_p(input real k_p, input real v_dd, input real p, input real s_f, input real c_l);
    real drive;
    drive = -s_f * t_psl(k_p, v_dd, p, s_f, c_l);
    if (drive > 1.0) drive = 1.0;
    return k_p * (v_dd * (drive + p)) ** 2 / 2.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Section II.B
  // ---------------------------------------------------------------------------

  // eq 14
  function automatic real a_l(input real t_pon_at, input real t_psl_at);
    return PI / (t_psl_at - t_pon_at);
  endfunction

  // eq 16
  function automatic real a_r(input real t_psl_at, input real t_tw_at);
    return $acos(2.0 * TAIL - 1.0) / (t_tw_at - t_psl_at);
  endfunction

  // eq 21
  function automatic real f_prc(input real a_l_at, input real a_r_at);
    return (a_l_at < a_r_at ? a_l_at : a_r_at) / (2.0 * PI);
  endfunction

  // eqs 12, 13, 15 and 17
  function automatic real i_morac(input real t, input real t_pon_at, input real t_psl_at, input real t_tw_at,
                                  input real i_p_at);
    if (t <= t_pon_at || t >= t_tw_at) return 0.0;
    if (t < t_psl_at) return i_p_at * (1.0 + $cos(a_l(t_pon_at, t_psl_at) * (t - t_psl_at))) / 2.0;
    return i_p_at * (1.0 + $cos(a_r(t_psl_at, t_tw_at) * (t - t_psl_at))) / 2.0;
  endfunction

  // Charge of the pulse, eqs 13 and 15 integrated over their regions
  function automatic real q_morac(input real t_pon_at, input real t_psl_at, input real t_tw_at, input real i_p_at);
    real rate;
    rate = a_r(t_psl_at, t_tw_at);
    return i_p_at * ((t_tw_at - t_pon_at) / 2.0 + $sin(rate * (t_tw_at - t_psl_at)) / (2.0 * rate));
  endfunction

  // ---------------------------------------------------------------------------
  // Spectrum
  // ---------------------------------------------------------------------------
  // eqs 18 to 20 write each side of the pulse as a window carrying the
  // cosine's three exponentials. Here each side keeps its own rate (a_l or
  // a_r) and its own place in time. As printed, eq 18 shifts both sides by
  // pi/t_ml, and eqs 19 and 20 place both windows at time zero.

  // Real and imaginary parts of the integral of exp(j d t) over [t_0, t_1]
  function automatic real window_re(input real d, input real t_0, input real t_1);
    if ((d < 0.0 ? -d : d) * (t_1 - t_0) < 1e-9) return (t_1 - t_0) * $cos(d * t_0);
    return ($sin(d * t_1) - $sin(d * t_0)) / d;
  endfunction

  function automatic real window_im(input real d, input real t_0, input real t_1);
    if ((d < 0.0 ? -d : d) * (t_1 - t_0) < 1e-9) return (t_1 - t_0) * $sin(d * t_0);
    return -($cos(d * t_1) - $cos(d * t_0)) / d;
  endfunction

  // Transform at omega of i_p (1 + cos(a (t - centre)))/2 over [t_0, t_1],
  // real part for part 0 and imaginary part for part 1
  function automatic real side(input bit part, input real omega, input real a, input real centre,
                               input real t_0, input real t_1, input real i_p_at);
    real c, s, flat, up, down;
    c = $cos(a * centre);
    s = $sin(a * centre);
    if (!part) begin
      flat = window_re(-omega, t_0, t_1);
      up   = window_re(a - omega, t_0, t_1) * c + window_im(a - omega, t_0, t_1) * s;
      down = window_re(-a - omega, t_0, t_1) * c - window_im(-a - omega, t_0, t_1) * s;
    end else begin
      flat = window_im(-omega, t_0, t_1);
      up   = window_im(a - omega, t_0, t_1) * c - window_re(a - omega, t_0, t_1) * s;
      down = window_im(-a - omega, t_0, t_1) * c + window_re(-a - omega, t_0, t_1) * s;
    end
    return i_p_at / 2.0 * (flat + up / 2.0 + down / 2.0);
  endfunction

  // Magnitude at f of one pulse starting at delay in a window of length
  // period, plus a charge drawn at once at edge_at, less the window's mean, as
  // the quiet corner is measured
  function automatic real window_magnitude(input real f, input real delay, input real period,
                                           input real t_pon_at, input real t_psl_at, input real t_tw_at,
                                           input real i_p_at, input real edge_at, input real edge_charge);
    real omega, rate_left, rate_right, peak_at, start, stop, mean, re, im;
    omega      = 2.0 * PI * f;
    rate_left  = a_l(t_pon_at, t_psl_at);
    rate_right = a_r(t_psl_at, t_tw_at);
    peak_at    = delay + t_psl_at;
    start      = delay + t_pon_at;
    stop       = delay + t_tw_at;
    mean = (side(0, 0.0, rate_left, peak_at, start, peak_at, i_p_at)
            + side(0, 0.0, rate_right, peak_at, peak_at, stop, i_p_at) + edge_charge) / period;
    re = side(0, omega, rate_left, peak_at, start, peak_at, i_p_at)
         + side(0, omega, rate_right, peak_at, peak_at, stop, i_p_at)
         + edge_charge * $cos(omega * edge_at) - mean * window_re(-omega, 0.0, period);
    im = side(1, omega, rate_left, peak_at, start, peak_at, i_p_at)
         + side(1, omega, rate_right, peak_at, peak_at, stop, i_p_at)
         - edge_charge * $sin(omega * edge_at) - mean * window_im(-omega, 0.0, period);
    return $sqrt(re * re + im * im);
  endfunction

  // Highest frequency within 3 dB of the largest magnitude, on the grid of a
  // 16-times zero-padded transform of the window
  function automatic real window_corner(input real delay, input real period, input real t_pon_at,
                                        input real t_psl_at, input real t_tw_at, input real i_p_at,
                                        input real edge_at, input real edge_charge, input real f_top);
    real step, largest, magnitude, corner;
    step    = 1.0 / (16.0 * period);
    largest = 0.0;
    for (int bin = 1; bin * step <= f_top; bin++) begin
      magnitude = window_magnitude(bin * step, delay, period, t_pon_at, t_psl_at, t_tw_at, i_p_at, edge_at,
                                   edge_charge);
      if (magnitude > largest) largest = magnitude;
    end
    corner = 0.0;
    for (int bin = 1; bin * step <= f_top; bin++)
      if (window_magnitude(bin * step, delay, period, t_pon_at, t_psl_at, t_tw_at, i_p_at, edge_at, edge_charge)
          >= largest * 10.0 ** (-3.0 / 20.0))
        corner = bin * step;
    return corner;
  endfunction

endpackage
