"""Charge bookkeeping of the first integrator's phase table."""

from dataclasses import dataclass

import numpy as np


FROZEN = ("input", "summing", "gate", "left", "output")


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

    def phase1(self, vin, frozen=None):
        """Sample phase: returns x1, the output that the next stage samples.

        frozen adds errors to the voltages that the switches freeze when
        phase 1 ends: "input" on Cs's input plate (P1), "summing" on S,
        "gate" on G and "left" on Ci's left plate (P1E), "output" on OUT.
        """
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
        if frozen:
            unknown = set(frozen) - set(FROZEN)
            if unknown:
                raise ValueError(f"unknown frozen voltage {sorted(unknown)}")
            self.vin_sampled += frozen.get("input", 0.0)
            self.vs += frozen.get("summing", 0.0)
            self.vg += frozen.get("gate", 0.0)
            self.ci_left += frozen.get("left", 0.0)
            self.vout += frozen.get("output", 0.0)
        return self.vout

    def phase2(self, vdac):
        """Integrate phase: Cs's input plate moves from VIN to VDAC."""
        a = self.gain
        q_g = self.ch * (self.vg - self.vs) + self.cg * self.vg - self.leak * self.phase_s
        q_s = (self.cs * (self.vs - self.vin_sampled) + self.ch * (self.vs - self.vg)
               + self.csp * self.vs + self.ci * (self.ci_left - self.vout))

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


def leak_per_cycle(gain, **caps):
    """Fraction of x1 lost a cycle with no input, at OTA gain."""
    x1 = run(CdsIntegrator(gain=gain, **caps), vin=0.0, vdac=0.0, cycles=12, x1_start=0.5)
    return (x1[10] - x1[11]) / x1[10]


def plain_leak(gain, cs=1e-12, ci=4e-12, cg=0.3e-12):
    """Per-cycle leak of a plain (uncompensated) integrator of the same gain."""
    return (cs + cg) / (gain * ci)


def _lasting_step(integrator, disturb, cycles):
    """x1 change over a1 that one disturbed cycle leaves, after cycles more."""
    integrator.reset(0.0)
    integrator.phase1(0.0)
    integrator.phase2(0.0)
    before = integrator.phase1(0.0)
    disturb(integrator)
    for _ in range(cycles):
        after = integrator.phase1(0.0)
        integrator.phase2(0.0)
    return (after - before) * integrator.ci / integrator.cs


def frozen_steps(gain, cycles=40, **caps):
    """Lasting x1 step over a1 from a unit error on each voltage frozen as phase 1 ends.

    Each error is applied alone.  Errors that the OTA's loop couples (S and
    OUT while it holds G) must be combined with these weights, not summed
    as powers.
    """
    steps = {}
    for name in FROZEN:
        def disturb(integrator, name=name):
            integrator.phase2(0.0)
            integrator.phase1(0.0, frozen={name: 1.0})
            integrator.phase2(0.0)
        steps[name] = _lasting_step(CdsIntegrator(gain=gain, **caps), disturb, cycles)
    return steps


def ota_steps(gain, cycles=40, **caps):
    """Lasting x1 steps over a1 from a unit OTA error at G in one phase 1 and one phase 2."""
    steps = []
    for phase in (1, 2):
        def disturb(integrator, phase=phase):
            integrator.vos = 1.0 if phase == 2 else 0.0
            integrator.phase2(0.0)
            integrator.vos = 1.0 if phase == 1 else 0.0
            integrator.phase1(0.0)
            integrator.vos = 0.0
            integrator.phase2(0.0)
        steps.append(_lasting_step(CdsIntegrator(gain=gain, **caps), disturb, cycles))
    return tuple(steps)
