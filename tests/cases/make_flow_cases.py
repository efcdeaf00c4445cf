#!/usr/bin/env python3
# =============================================================================
# make_flow_cases.py  Writes the report cases of the flow figure tests
# =============================================================================

# The flow_*.rpt and flow_*.log files beside this script are its output. They
# follow the layout of the detailed router's DRC report and log,
# report_worst_slack and report_power as OpenROAD prints them, with values
# chosen so that each figure is known: two violations, setup and hold slacks
# of opposite sign, and a walk of 4000 ns at 28 uW, which is 14 pJ a word.

from pathlib import Path

HERE = Path(__file__).resolve().parent

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = {first}.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATIONS = """violation type: Metal Spacing
\tsrcs: net:_129_ net:step_clock
\tbbox = (32.3000, 45.2100) - (32.5600, 45.3200) on Layer met1
violation type: Short
\tsrcs: net:phase\\[3\\] net:_047_
\tbbox = (28.1450, 58.0400) - (28.3600, 58.0850) on Layer met2
"""

TIMING = """OpenROAD 26Q2
[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef, created 13 layers, 25 vias
worst slack max 0.3940
worst slack min -0.1200
"""

POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.500000e-05 2.500000e-06 5.000000e-10 1.750050e-05  62.5%
Combinational        2.000000e-06 3.000000e-06 6.000000e-10 5.000600e-06  17.9%
Clock                2.998900e-06 2.500000e-06 0.000000e+00 5.498900e-06  19.6%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.999890e-05 8.000000e-06 1.100000e-09 2.800000e-05 100.0%
                            71.4%        28.6%         0.0%
"""

CASES = {
    "flow_route_clean.rpt": "",
    "flow_route_clean.log": ROUTE_LOG.format(first=87, last=0),
    "flow_route_two.rpt": VIOLATIONS,
    "flow_route_two.log": ROUTE_LOG.format(first=66, last=2),
    "flow_timing.rpt": TIMING,
    "flow_timing_garbled.rpt": TIMING.replace("worst slack min -0.1200", "worst slack min -0.12.00"),
    "flow_power.rpt": POWER,
    "flow_power_garbled.rpt": POWER.replace("2.800000e-05 100.0%", "5.600000e-05 100.0%"),
    "flow_walk.log": "VCD info: dumpfile quiet_walk.vcd opened for output.\nwalk_ns = 4000.000\n",
}


def main():
    for name, text in CASES.items():
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
