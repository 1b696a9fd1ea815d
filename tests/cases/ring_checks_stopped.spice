* Written by tests/cases/ring_checks_cases.py, do not edit.
.subckt ring_clock VDD VSS VREF VH VL UNDER OVER EN CLK
RN5 N5 VDD 1meg
RN6 N6 VSS 1meg
RCLK CLK VSS 1meg
.ends
