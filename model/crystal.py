"""The bench crystal and the oscillation condition that the model uses."""

import math

L1 = 11e-3
C1 = 11e-15
R1 = 10.0
C0 = 3.0e-12
CL = 3.2e-12

F0 = 1 / (2 * math.pi * math.sqrt(L1 * C1 * (C0 + CL) / (C1 + C0 + CL)))
RE = R1 * (1 + C0 / CL) ** 2


def effective_loss(load, r1=R1):
    """Re = R1 (1 + C0/CL)^2 for the load capacitance that the core shows."""
    return r1 * (1 + C0 / load) ** 2


def growth_rate(rn, load, r1=R1):
    """dV/dt = V (Rn (CL/(C0+CL))^2 - R1) / (2 L1), as a rate in 1/s."""
    return (rn * (load / (C0 + load)) ** 2 - r1) / (2 * L1)
