"""Charge bookkeeping of the first integrator's phase table."""

from dataclasses import dataclass

import numpy as np


@dataclass
class CdsIntegrator:
    """Half circuit of the CDS integrator, voltages taken from VCM.

    Phase 1: S is tied to VCM, Cs samples VIN against it, Ci hangs between G
    and OUT and Ch stores the OTA input error.  Phase 2: S is released, Cs's
    input plate moves to VDAC and Ci's left plate moves from G to S.  The OTA
    is inverting, OUT = -A (VG - Vos).
    """

    cs: float = 1e-12
    ci: float = 4e-12
    ch: float = 1.5e-12
    cg: float = 0.3e-12
    csp: float = 0.2e-12
    gain: float = 1000.0
    vos: float = 0.0
    leak: float = 0.0
    phase_s: float = 0.9765e-6

    def __post_init__(self):
        self.vg = 0.0
        self.vout = 0.0
        self.vs = 0.0
        self.ci_left = 0.0

    def reset(self, x1=0.0):
        """Start from a reset with the output at x1 and both plates of Ch at VCM."""
        self.vout = x1
        self.vg = self.vos - x1 / self.gain if self.gain else 0.0
        self.vs = 0.0
        self.ci_left = self.vg

    def phase1(self, vin):
        """Sample phase: returns x1, the output that the next stage samples."""
        # gather the charge that joins G when Ci's left plate returns from S
        q_island = (self.ch * (self.vg - self.vs) + self.cg * self.vg
                    + self.ci * (self.ci_left - self.vout))
        q_island -= self.leak * self.phase_s

        # solve Ci (VG - VOUT) + Ch VG + Cg VG = q with VOUT = -A (VG - Vos)
        a = self.gain
        total = self.ci * (1 + a) + self.ch + self.cg
        self.vg = (q_island + self.ci * a * self.vos) / total
        self.vout = -a * (self.vg - self.vos)
        self.vs = 0.0
        self.ci_left = self.vg
        self.vin_sampled = vin
        return self.vout

    def phase2(self, vdac):
        """Integrate phase: Cs's input plate moves from VIN to VDAC."""
        a = self.gain
        q_g = self.ch * (self.vg - self.vs) + self.cg * self.vg - self.leak * self.phase_s
        q_s = (self.cs * (0.0 - self.vin_sampled) + self.ch * (0.0 - self.vg)
               + self.ci * (self.ci_left - self.vout))

        # unknowns VS, VG, VOUT
        matrix = np.array([
            [-self.ch, self.ch + self.cg, 0.0],
            [self.cs + self.ch + self.ci + self.csp, -self.ch, -self.ci],
            [0.0, a, 1.0],
        ])
        rhs = np.array([q_g, q_s + self.cs * vdac, a * self.vos])
        self.vs, self.vg, self.vout = np.linalg.solve(matrix, rhs)
        self.ci_left = self.vs
        return self.vout


def run(integrator, vin, vdac, cycles, x1_start=0.0):
    """Step the phase table and return x1 at the end of each phase 1."""
    integrator.reset(x1_start)
    samples = []
    for _ in range(cycles):
        samples.append(integrator.phase1(vin))
        integrator.phase2(vdac)
    return np.array(samples)


def leak_per_cycle(gain):
    """Fraction of x1 lost a cycle with no input, at OTA gain."""
    x1 = run(CdsIntegrator(gain=gain), vin=0.0, vdac=0.0, cycles=12, x1_start=0.5)
    return (x1[10] - x1[11]) / x1[10]


def plain_leak(gain, cs=1e-12, ci=4e-12, cg=0.3e-12):
    """Per-cycle leak of a plain (uncompensated) integrator of the same gain."""
    return (cs + cg) / (gain * ci)
