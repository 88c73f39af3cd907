#!/usr/bin/env python3
"""Types out the device list of gm_dac: 31 binary-weighted PMOS units and their reference."""

UNIT = "pfet_01v8 W=4 L=2"
SWITCH = "pfet_01v8 W=1 L=0.15"

lines = ["* 5-bit binary-weighted PMOS current DAC, typed out by gm_dac.py",
         ".ports VDD VSS IREF CODE4 CODE3 CODE2 CODE1 CODE0 OUT"]

# Reference diode, three units
for index in range(3):
    reason = " ; three units take 2 uA, so one unit is 0.67 uA" if index == 0 else ""
    lines.append(f"MREF{index} IREF IREF SREF{index} VDD {UNIT}{reason}")
    reason = " ; always on, matches the units' switch drop" if index == 0 else ""
    lines.append(f"MSREF{index} SREF{index} VSS VDD VDD {SWITCH}{reason}")

# Code inverters
for bit in range(5):
    lines.append(f"MINVP{bit} CODEB{bit} CODE{bit} VDD VDD pfet_01v8 W=0.84 L=0.15")
    lines.append(f"MINVN{bit} CODEB{bit} CODE{bit} VSS VSS nfet_01v8 W=0.42 L=0.15")

# Units, each with its own source switch
for bit in range(5):
    for unit in range(2 ** bit):
        name = f"{bit}_{unit}"
        reason = " ; L = 2 um for matching and output resistance" if name == "0_0" else ""
        lines.append(f"MU{name} OUT IREF S{name} VDD {UNIT}{reason}")
        reason = " ; source switch, under 20 mV at one unit" if name == "0_0" else ""
        lines.append(f"MS{name} S{name} CODEB{bit} VDD VDD {SWITCH}{reason}")

print("\n".join(lines))
