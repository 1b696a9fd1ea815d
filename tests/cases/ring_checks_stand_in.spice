* Written by tests/cases/ring_checks_cases.py, do not edit.
.subckt ring_clock VDD VSS VREF VH VL UNDER OVER EN CLK
VCLK CLK VSS PULSE(0 1.2 10n 0.2n 0.2n 54.8n 100n)
VN5 N5 VSS PULSE(0 1.2 10n 0.2n 0.2n 49.8n 100n)
VN6 N6 VSS PULSE(0 1.2 66n 0.2n 0.2n 47.8n 100n)
RN5 N5 VSS 1meg
RN6 N6 VSS 1meg
RCLK CLK VSS 1meg
RLOAD VDD VSS 1meg
.ends
