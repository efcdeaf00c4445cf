.. =============================================================================
.. model.rst  Real-number model of the word-line drive
.. =============================================================================

WOLRA real-number model
=======================

1 Design
--------

The model describes the quiet and fast word-line drive of WOLRA in
SystemVerilog real numbers. Each mode's output device is a square-law PMOS
whose gate falls linearly over t_f, and its supply current is the modified
raised-cosine (MORAC) pulse of Shen and Mikkelsen, "An Analytical Model for
Spectral Peak Frequency Prediction of Substrate Noise in CMOS Substrates"
(IEEE Norchip 2013), Section II. model/wolra_morac.sv holds the relations as
functions, and model/wolra_model.sv walks one fast word (100 ns) and one quiet
word (500 ns) of the sequencer's schedule in 10 ps steps. For each mode it
prints the MORAC times, the corner, the latency and the energy as
``name = number``. Icarus Verilog runs it (``iverilog -g2012``).

The pulse is scaled so that its charge brings C_L to VDD, and the word line
follows that charge. The pull-up's gate charge is drawn from VDDD at the
falling input edge. Latency runs from the word-line input to the word line at
90% of VDD. Energy is the charge drawn from VDDD by the driver's output stage
times VDD, so it covers the word line alone and cannot be compared with
read.energy_quiet_pj.

2 Relations
-----------

The relations are listed below with the paper's numbering. p = V_tp/V_DD is
negative and s_f = -1/t_f, as in the paper. Where the printed form is wrong
the model uses the solution of eq 5 for the square-law device, and the tests
check the relations of Section II.A against a numerical integration of that
device.

.. list-table:: Table 1. MORAC relations
   :header-rows: 1

   * - Function
     - Relation
     - Note
   * - t_pon
     - p/s_f
     -
   * - v_opsl
     - eq 9, 60 bisection steps
     -
   * - t_psl (case A)
     - eq 6
     -
   * - t_tw (case A)
     - eq 7
     -
   * - t_psl (case B)
     - t_f + (v_opsl + p)/s_f
     - eq 8 as printed omits t_f
   * - v_of
     - eq 11 in real form with erf
     - as printed, eq 11 puts v_opsl where 1 - v_opsl belongs, and its erf
       term matches the solution of eq 5 for neither sign of s_f
   * - t_tw (case B)
     - eq 10
     -
   * - I_p
     - K_p (V_DD (min(-s_f t_psl, 1) + p))^2 / 2
     - as printed, lacks V_DD^2 and holds during the ramp only
   * - a_l, a_r
     - eqs 14 and 16
     -
   * - f_prc
     - eq 21, min(a_l, a_r)/(2 pi)
     -
   * - window corner
     - eqs 18 to 20, each side at its own rate and time
     - as printed, eq 18 shifts both sides by pi/t_ml

Case A applies when eq 9 places the end of saturation at or below v_out = -p,
that is after the ramp. erf follows Abramowitz and Stegun 7.1.26 (error under
1.5e-7). The window corner applies the definition of quiet_corner_mhz to the
closed-form spectrum. The pulse sits at its place in the word, the mean over
the word is removed, and the highest frequency within 3 dB of the largest is
taken on the grid of a 16-times zero-padded transform.

3 Fit
-----

The model bench (``signoff sim signoff/wolra.toml model --corner CORNER``,
script model/fit.py) fits every parameter at the corner that it runs. Its
netlist holds the extracted wolra_wldrv, wolra_col and wolra_refcol, and the
bias and precharge driver from their schematics. The parameters are listed
below.

.. list-table:: Table 2. Model parameters
   :header-rows: 1

   * - Parameter
     - Unit
     - Fit
   * - kp_quiet, vtp_quiet
     - A/V2, V
     - line through sqrt(I_D) against V_SG of the quiet pull-up, at
       V_SD = VDD, over the points above 10% of the current at V_SG = VDD;
       the devices are those of the netlist, copied into a DC deck
   * - kp_fast, vtp_fast
     - A/V2, V
     - the same for the fast pull-up
   * - cl
     - F
     - VDDD charge over the quiet word-line rise, divided by the rise
   * - tf_quiet, tf_fast
     - s
     - 10% to 90% fall of the output device's gate (GPQ, GPF), over 0.8
   * - delay_quiet, delay_fast
     - s
     - input 50% point to the extrapolated start of that gate ramp
   * - qg_quiet, qg_fast
     - C
     - gate charge of the pull-up taken from 0 V to VDD with its drain at VDD
   * - vdd
     - V
     - the corner's supply

The transient feeds VDDD, VDDA and the columns' own supply through the
package model (1 nH, 0.2 ohm) and the logic inputs through 1 kohm with 1 ns
edges. It runs one fast word and then one quiet word, whose window starts
where precharge turns off. The corner of the VDDD pin current over that window
comes from corner_mhz of the bench measurements. The bench exits with an
error when a simulation, a fit or the model run fails.

4 Figures
---------

The table gives the figures of the model bench at tt in the whole sign-off
run of revision b3cda12, which are those of ``signoff sim
signoff/wolra.toml model --corner tt`` on the revision that introduced this
page. The column
"Transistors" is the same run's extracted driver and columns with the
schematic bias and precharge driver.

.. list-table:: Table 3. Model and transistors at tt
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - Quiet corner, window definition (MHz)
     - 7.63
     - 5.50
   * - Quiet corner, eq 21 (MHz)
     - 9.17
     -
   * - t_psl from the gate ramp's start (ns)
     - 67.6
     - 62.4 (peak current)
   * - t_tw from the gate ramp's start (ns)
     - 118.6
     - 117.2
   * - I_p (uA)
     - 21.9
     - 21.2
   * - Latency to 90% of VDD, quiet (ns)
     - 100.1
     - 93.8
   * - Latency to 90% of VDD, fast (ns)
     - 5.62
     - 4.69
   * - Energy of the quiet word, VDDD (pJ)
     - 2.00
     - 2.07

The fitted parameters of the same run were K_p = 63.7 uA/V2 and
a threshold magnitude of 0.971 V for the quiet pull-up, 1149 uA/V2 and 0.782 V for the fast
one, C_L = 597 fF, t_f = 48.6 ns (quiet) and 4.22 ns (fast), and gate charges
of 35.3 fC (quiet) and 16.0 fC (fast).

The same bench was run once at each of the other corners
(``signoff sim ... --corner CORNER``, same revision), and the whole sign-off
run of revision b3cda12 gave the same figures. The row model_agreement
holds at tt only, so the errors at the other corners are for information.
quiet_word_line is the project row of section 7.

.. list-table:: Table 4. Quiet corner and word line over the corners
   :header-rows: 1

   * - Corner
     - Model (MHz)
     - Model, eq 21 (MHz)
     - Transistors (MHz)
     - Error
     - Word line at input fall
   * - tt
     - 7.63
     - 9.17
     - 5.50
     - 38.6%
     - 99.9%
   * - ss_cold
     - 5.88
     - 7.93
     - 5.25
     - 11.9%
     - 98.3%
   * - ff_hot
     - 8.00
     - 9.66
     - 7.75
     - 3.2%
     - 100.0%
   * - sf_hot
     - 5.75
     - 6.69
     - 5.00
     - 15.0%
     - 99.2%
   * - fs_cold
     - 6.13
     - 8.79
     - 5.38
     - 14.0%
     - 99.4%

5 Agreement
-----------

The specification holds the model's quiet corner to 20% of the transistors' at
tt (row model_agreement). It is missed by 38.6%, although the fitted pulse
matches the transistor pulse within 9% in t_psl and t_tw and within 4% in peak
current. The corner of a mean-removed word lies on a ripple that stays within
0.7 dB of the -3 dB line from 5.5 to 7.6 MHz. The VDDD pin carries about 110
fC at the input edges besides the 1036 fC of the pulse, and the model carries
only the 35 fC gate charge of the pull-up. The transistor current cut to its
pulse alone gives 7.63 MHz, as the model does. At ss_cold, sf_hot and fs_cold
the model's t_psl comes 19 to 43% later than the transistors' peak (92.8
against 73.0 ns at ss_cold), which was not traced further. The three attempts
are recorded in the note "Model quiet corner against the transistors", and the
row stands in signoff/pending.

6 Tests
-------

tests/test_model.py runs the relations through Icarus with a small probe
(tests/morac_probe.sv). It holds t_pon, t_psl, t_tw, I_p, a_l, a_r and f_prc
to 2% of a fixed-step integration of the square-law inverter, for a case A
ramp, a case B ramp and the quiet word line of the tt fit, and v_opsl and
v_of in case B. It also checks erf against the library, the window corner
and the pulse's charge against corner_mhz and an integral of the sampled
pulse, the fit's line and ramp
measurements on known signals, and that a missing or garbled parameter makes
the model run fail. ``make check`` runs them in a few seconds.

7 Planted fault
---------------

tests/faults/bias_vbn_diode_width.patch draws the VBN reference diode of
wolra_bias at W=4 in place of W=2, so every VBN starving mirror carries about
half its current. The project row quiet_word_line holds the quiet word line
on its load to 90% of VDD or more when its input falls, 150 ns after it rose,
because the sequencer ends the word then. The model bench was run with
``signoff sim`` on a patched copy of the project at tt and ss_cold. The table
gives the figures that moved, beside those of the unpatched project.

.. list-table:: Table 5. Model bench with the planted fault
   :header-rows: 1

   * - Figure
     - tt
     - tt, fault
     - ss_cold
     - ss_cold, fault
   * - tf_quiet_ns
     - 48.6
     - 91.6
     - 50.4
     - 97.4
   * - corner_mhz (model)
     - 7.63
     - 6.00
     - 5.88
     - 5.50
   * - latency_quiet_ns (model)
     - 100.1
     - 137.5
     - 129.7
     - 169.5
   * - transistor_wl_end_pct
     - 99.9
     - 97.6
     - 98.3
     - 77.1

The row fails at ss_cold and holds at tt. signoff's own fault check, run on
this fault alone from a temporary copy of the configuration without the other
faults, read 97.6% at tt, 77.1% at ss_cold, 99.8% at ff_hot, 96.2% at sf_hot
and 84.1% at fs_cold, so the row fails at both cold corners. Its run on the
clean copy, which also starts the read benches, was stopped before it ended.
With the fault the model's quiet corner agrees with the transistors' within
4.3% at tt (6.00 against 5.75 MHz), which shows again how far the measured
figure moves with the pulse's shape.
