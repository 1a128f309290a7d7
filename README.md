# Irisum

Irisum is a one-bit, fully differential switched-capacitor delta-sigma
modulator on SKY130 1.8 V devices. It is a hard macro for a processor's
power controller, which digitizes an on-die telemetry voltage to 74 dB SNDR
in a 2 kHz band at under 60 uW and sleeps below 1 uA between readings, from
a 1.62 to 1.98 V supply over -20 to 105 C.

With ORDER low the loop is a scaled Boser-Wooley structure of second order
with two delaying integrators, run from a 512 kHz clock (oversampling ratio
128). The first integrator samples the input against a stored virtual ground
(correlated double sampling), which cancels its OTA's offset and leaves the
OTA's finite-gain error second order. With ORDER high the same first
integrator drives a third-order loop with input feed-forward (CIFF): the
second integrator loses its DAC, a third integrator follows it, and a passive
adder sums the input and the three states for a second comparator, whose
decision a static select puts on D. The first integrator and its OTA are
drawn in Magic from Tcl scripts, checked by DRC and LVS, and every bench that
holds them simulates their extracted netlist. A real-number SystemVerilog
model of both loops, whose parameters come from block decks simulated at
each corner, carries the SNDR, and a sinc-squared decimator by 128 follows
the bitstream. The wake-up logic and the decimator go through the kit's
OpenROAD flow.

```
 Second order, ORDER low
            10 k                 x1                  x2
 VINP/VINN --/\/-- [INT1: CDS, OTA1] ---> [INT2: OTA2] ---> [COMP1: StrongARM + SR] --+
                       ^ DAC +-Vref         ^ DAC                                     |
                       +--------------------+-------------- D, DB <-- [DSEL] <--------+--> DOUT

 Third order, ORDER high (CIFF)
            10 k                 x1                  x2                  x3
 VINP/VINN --/\/-- [INT1: CDS, OTA1] -+-> [INT2: OTA2] -+-> [INT3: OTA2] -+
      |                ^ DAC +-Vref    |    (no DAC)     |                 |
      |                |               v                 v                 v
      +----------------|-------> [SUM: u + 3.20 x1 + 2.30 x2 + 0.704 x3] --> [COMP2] --+
                       |                                                               |
                       +-------------------------------- D, DB <-- [DSEL] <-----------+--> DOUT

 CLK --> [WAKE FSM, VDDD] --> bias_en, clk_en, int_rst, READY, ord3 (ORDER read asleep), dhold
 CLK --> [CLKGEN, gated by clk_en] --> P1 P1E P2 P2E (and complements) --> INT1..3, SUM, COMP1..2
 [BIAS: beta multiplier + start-up, gated by bias_en] --> IB1 (OTA1), IB2 (OTA2), IB3 (OTA3, ord3 only)
```

## Results

Every figure below comes from one clean-clone run of `bash .ci/run` (commit
63d4053, empty HOME, a copy of the shared documents beside it), which ran
`signoff run` on both configurations at the corners tt (1.8 V, 27 C),
ss_cold (1.62 V, -20 C, high R and C) and ff_hot (1.98 V, 105 C, low R and
C). irisum_int1 and irisum_ota1 were simulated from their extracted layout
(capacitance only) in every bench that holds them (dc, order3, wake, sleep,
cte, offset, ota1_loop, and the model's block decks). Every other block was
simulated from its hand-written schematic, and in the dc, order3 and sleep
benches the wake-up logic ran in Icarus (see Using it).
`signoff/irisum.toml` ended in SIGNOFF PASS, with 41 of 41 items of its
spec check passed and 4 of 4 of its planted faults caught, and
`signoff/irisum_int1.toml` in SIGNOFF PASS (DRC, LVS, extraction, charge_transfer at the three corners on the extraction, and its planted fault). The run's times are under Long
runs.

Rows of the specification, with ORDER low:

| Row | Limit | Worst (corner) | Other corners | From |
|---|---|---|---|---|
| dc_mean_typical, 256-cycle mean error at -0.5 FS | at most 2% FS | 0.78% (tt) | the ideal loop's own error over the same 256 decisions is 0.78% too | transistors, extracted core |
| dc_mean, 256-cycle mean error at +0.8 FS | at most 2% FS | 0.47% (tt) | 0.31% ss_cold and ff_hot | transistors, extracted core |
| charge_transfer, largest step at 55% CLK duty | at most 0.1% | 0.0055% (ss_cold) | 0.0020% tt, 0.00076% ff_hot | transistors, extracted core |
| offset, input-referred, 30 mismatch samples | within 0.5 mV | -0.32 to +0.37 mV, 3 sigma about the mean (tt) |  | transistors, extracted core |
| sndr, -6 dBFS 500 Hz over 2 kHz | at least 74 dB | 78.4 dB (ff_hot) | 79.4 dB tt, 80.0 dB ss_cold | model, noise estimated from .noise |
| model_agreement, model against transistors at +0.8 FS | at most 2 counts | 1 count (ss_cold) | 0 tt and ff_hot | model and transistors, extracted core |
| active_power | at most 60 uW | 33.2 uW (tt, -0.5 FS) | 23.1 uW ss_cold, 33.1 uW tt and 50.0 uW ff_hot at +0.8 FS (dc bench) | transistors, extracted core |
| powerdown_current, from VDDA | at most 1 uA | 0.028 uA (ff_hot) | 0.009 uA tt, 0.008 uA ss_cold | transistors, extracted core, kit cells without junction areas |
| parked, integrator outputs from VCM asleep | at most 20 mV | 0.036 mV (ss_cold) | 0.025 mV tt, 0.024 mV ff_hot | transistors, extracted core |
| enable_to_ready | at most 20 us | 15.58 us (ss_cold) | 15.58 us tt and ff_hot | transistors, extracted core |
| ready_order, least margin | at least 0 us | 1.953 us (ss_cold) | 1.953 us tt and ff_hot | transistors, extracted core |
| bias_startup, to 5% of final current | at most 6 us | 1.45 us (ss_cold) | 0.80 us tt, 0.60 us ff_hot | schematic |
| bias_started, IB1 | at least 0.1 uA | 0.385 uA (ss_cold) | 0.499 uA tt, 0.690 uA ff_hot | schematic |
| ota1_dm_phase_margin | at least 60 deg | 81.9 deg (ss_cold) | 85.6 deg tt, 86.1 deg ff_hot | extracted OTA1 |
| ota1_cm_phase_margin | at least 45 deg | 97.4 deg (ff_hot) | 98.5 deg tt, 108.3 deg ss_cold | extracted OTA1 |
| ota2_dm_phase_margin | at least 60 deg | 83.7 deg (ff_hot) | 83.9 deg tt, 85.8 deg ss_cold | schematic |
| ota2_cm_phase_margin | at least 45 deg | 85.3 deg (tt) | 85.4 deg ff_hot, 86.0 deg ss_cold | schematic |
| logic_bench, wake-up testbench around the model, failures | 0 | 0 |  | RTL and model |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 |  | RTL |
| logic_route, route DRC and antenna violations | 0 | 0 |  | OpenROAD flow |
| logic_setup_slack, worst of slow and fast, 5% derate | at least 0 ns | 28.02 ns |  | OpenROAD flow, routed |
| logic_hold_slack, worst of slow and fast, 5% derate | at least 0 ns | 0.172 ns |  | OpenROAD flow, routed |
| sndr_stretch | at least 80 dB | 78.4 dB (ff_hot) | stretch, missed (signoff/pending) | model |
| powerdown_current_stretch | at most 0.2 uA | 0.028 uA (ff_hot) | stretch, met | transistors, extracted core, kit cells without junction areas |

Rows of the project's own (`signoff/irisum.toml`), with ORDER high for the
third-order loop:

| Row | Limit | Worst (corner) | Other corners | From |
|---|---|---|---|---|
| order3_dc, 256-cycle mean error at +0.7 FS | at most 2% FS | 0.47% (ss_cold) | 0.31% tt and ff_hot | transistors, extracted core |
| order3_agreement, model against transistors at +0.7 FS | at most 2 counts | 1 count (every corner) | 218, 217 and 218 ones at tt, ss_cold and ff_hot against the model's 217, 218 and 217 | model and transistors, extracted core |
| order3_x3_peak, x3's peak over the model's at +0.7 FS | 0.7 to 1.3 | 1.25 (ss_cold) | 1.08 tt, 1.02 ff_hot; x3 peaked at 0.613, 0.684 and 0.573 V against the model's 0.567, 0.546 and 0.559 V | model and transistors, extracted core |
| order3_sqnr, -6 dBFS 500 Hz, noise off | at least 95 dB | 99.9 dB (ss_cold) | 100.2 dB tt, 100.8 dB ff_hot | model |
| order3_sndr, -6 dBFS 500 Hz | at least 74 dB | 79.5 dB (ff_hot) | 81.4 dB tt, 81.9 dB ss_cold | model, noise estimated from .noise |
| order3_range, worst 256-cycle error over +-0.8 FS | at most 2% FS | 0.78% (ss_cold) | 0.63% tt and ff_hot | model |
| order3_recovery, error after a 1.0 FS overload | at most 2% FS | 0% (every corner) |  | model |
| order3_adder_weights, worst weight error | at most 5% | 0.75% (ff_hot) | 0.014% tt, 0.71% ss_cold | schematic |
| order3_adder_settled, margin to comparator 2's clock | at least 0 ns | 5.5 ns (ff_hot) | 7.1 ns tt, 10.8 ns ss_cold | schematic |
| order3_int3_gain, x3 step over x2 | 0.475 to 0.525 | 0.4999 (every corner) |  | schematic |

Rows of the project's own on block benches, each at the corners where it
matters:

| Row | Limit | Worst (corner) | Other corners | From |
|---|---|---|---|---|
| comp_resolution, 1 mV decision | at most 50 ns | 6.28 ns (ss_cold) |  | schematic |
| comp_decisions, wrong decisions of ten | 0 | 0 (ss_cold, ff_hot) |  | schematic |
| clkgen_nonoverlap_p1_p2 and _p2_p1, 45% duty | 5 to 50 ns | 12.19 ns (ff_hot) | 12.23 ns the other edge at ff_hot, 28.0 ns both at ss_cold | schematic |
| clkgen_lead_p1e and _p2e | at least 2 ns | 4.15 ns (ff_hot) | 4.16 ns the other at ff_hot, 9.5 ns both at ss_cold | schematic |
| wake_logic_edges, kit-cell netlist against the edge table | 0 | 0 (ff_hot) |  | kit-cell netlist |
| dsel_pulses_and_decisions | 0 | 0 (ss_cold, ff_hot) |  | schematic |
| dsel_cmp2_delay, comparator 2's clock after the adder's | at least 2 ns | 5.88 ns (ff_hot) | 12.39 ns ss_cold | schematic |

The model's noise is an estimate from .noise, because ngspice's devices are
silent in transient (see The model below). The four planted faults of
`signoff/irisum.toml` were caught: tests/faults/bias_kick_polarity.patch by
bias_started (3.1e-6 uA at ss_cold), tests/faults/int2_dac_cap_side_halved.patch
by sndr (46.1 to 55.3 dB), tests/faults/ready_in_settle.patch by logic_bench
(401 failures) and tests/faults/int3_bias_switch_swapped.patch by
order3_sqnr (82.3 to 83.0 dB). tests/faults/int1_ci_unit_swapped.patch was caught by lvs of
`signoff/irisum_int1.toml` (OUTP and OUTN shorted).

Other figures of the same run: the cte bench reads a DC gain from VIN to x1
of 0.2499 at every corner (Cs/Ci = 0.25). DOUT changed 45.2 to 48.4 ns
after CLK rose at ss_cold with ORDER low and 56.6 to 59.7 ns with ORDER
high, against the 150 ns that the receiver allows, and 19.5 to 20.6 ns at
ff_hot with ORDER low (25.0 to 26.1 ns high), against at least 5 ns held.
The ideal loop's own error over the same 256 decisions is 0.78% at -0.5 FS
and 0.47% at +0.8 FS, which the transistors match at tt. At tt and -0.5 FS
VDDA draws 18.4 uA and VDDD 0.040 uA, and the reference pins carry 0.35 uA
each apart from the supplies. With ORDER high at +0.7 FS the whole circuit
draws 39.6 uW at tt, 27.6 uW at ss_cold and 59.8 uW at ff_hot (the order3
bench, transistors), 0.2 uW inside the 60 uW of the specification's
active_power row, which is judged at tt with ORDER low. The sleep bench's worst case is
CLK running from reset. The decimator routed with no violation, 48.10 ns of
setup slack and 0.238 ns of hold slack (`make flow-sinc2` in the same
run).

### Drawn core

irisum_int1 is one Magic cell of 192.4 x 223.6 um (43,018 um2) with
irisum_ota1 (147.3 x 51.7 um, 7,622 um2) inside it. The capacitor array of
52 units and its dummy ring is placed in point-symmetric pairs about its
centre, and side N of the switch column is drawn as the mirror image of
side P. The figures come from the same CI run (commit 63d4053) of `signoff/irisum_int1.toml`.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation in either cell |
| LVS | irisum_int1 151 devices and 22 ports, irisum_ota1 57 devices and 14 ports, matched |
| charge_transfer on the extraction | 0.0055% at ss_cold, 0.0021% tt, 0.00078% ff_hot |
| Capacitance on G, side P and N | 62.4 and 62.8 fF in all, of which 23.7 fF is the Ch units' own plate parasitics, so 38.7 and 39.1 fF of wiring against 40 fF |
| Capacitance on S, side P and N | 114.4 and 105.8 fF in all, about 52 and 43 fF of wiring against 60 fF |
| Planted layout fault (tests/faults/int1_ci_unit_swapped.patch) | caught by lvs |

The picture doc/irisum_int1_layout.png shows the drawn core. The crossed
corners (slow and cold, fast and hot at low supply, passives against
transistors) are in doc/crossings.md, where no row is missed.

## The model

`model/irisum_mod.sv` steps the loop once a clock period. With ORDER low it
steps the equations of Irisum architecture, section Model:

    x1[n+1] = x1[n] (1 - l1) + a1 (1 - e1) (u[n] + vos1 + q1[n] - v[n])
    x2[n+1] = x2[n] (1 - l2) + c2 x1[n] - b2 v[n] + q2[n]
    v[n]    = sign(x2[n] + vosc)

While DHOLD is high, v is held at -1, as comparator 1's clock is held off in
the circuit, so the first integration after the release takes v = -1 in
every run.

With ORDER high (ORD3 from the wake-up logic) the model steps the
third-order loop with input feed-forward of Irisum architecture, section
Third-order loop, with each state clipped at its OTA's output range:

    y[n]    = u[n-1] + f1 x1[n] + f2 x2[n] + f3 x3[n]
    v[n]    = sign(y[n] + vosc2)
    x3[n+1] = clip(x3[n] (1 - l3) + c2 x2[n] + q3[n], x3max)
    x2[n+1] = clip(x2[n] (1 - l2) + c1 x1[n] + q2[n], x2max)
    x1[n+1] = clip(x1[n] (1 - l1) + a1 (1 - e1) (u[n] + vos1 + q1[n] - v[n]), x1max)

clip(x, m) limits x to -m and +m. The decision at each rising CLK edge
reads the states that the phase 2 before it left and the input that this
phase 2 integrated, u[n-1], because the adder samples the input with the
states. The second integrator has no DAC term, DHOLD has no effect, and
vosc2 is zero, so a sum of exactly zero decides +1. The nominal weights are
f1 = 3.20, f2 = 2.30 and f3 = 0.704, with c1 = c2 = 0.5.

The model runs in Icarus behind the same wake-up sequence as the circuit:
the phases start with clk_en, the integrators are held while int_rst is
high, and the receiver counts from the first CLK edge after READY, which is
the second decision after the release. `model/irisum_model.py` is the
command of the benches model_sndr, model_order3, dc and order3. At each
corner it simulates the block decks below through the header and netlist
that signoff hands it (the first integrator and OTA1 from their
extraction), writes the parameters to the run's folder, prints each with the
deck it came from in the run log, and runs the model.

| Parameter | Loop | Deck | How |
|---|---|---|---|
| a1, e1 | both | model/decks/int1_gain.sp | the charge-transfer step on a shortened wake-up, settled gain and the normal step against a held phase 2 |
| vos1 | both | benches/offset.sp | one nominal run, drift per cycle at zero input |
| l1 | both | benches/ota1_loop.sp | OTA1's gain, read where the loop is capacitive, into the leak of the CDS phase-table model (model/cds_charge.py) with G's and S's capacitance from the extracted core |
| l2 | both | benches/ota2_loop.sp | (1/beta2 - 1) / A2, from OTA2's gain and feedback factor |
| c2, b2 | second order | model/decks/int2_gain.sp | one step of the second integrator from x1 = +0.1 and -0.1 V with D = 1 (e2 is inside c2) |
| vosc | second order | model/decks/int1_gain.sp | only the sign, from the comparator's decision in phase 2 with the second integrator held at VCM |
| c1 | third order | model/decks/int2_gain.sp with ord3 = 1 | the same step of the second integrator with its DAC parked, x2 over x1 (the run log gives the parked DAC's step) |
| c2 | third order | benches/int3.sp | one step of x3 over x2 |
| f1, f2, f3 | third order | benches/sum.sp | each state's weight in the adder over the input's |
| l3 | third order | benches/ota2_loop.sp | OTA2's gain with INT3's feedback factor Ci3 / (Ci3 + Cs3 + CG), CG taken from OTA2's measured feedback factor |
| x1max | third order | model/decks/ota_swing.sp | OTA1's differential output at which its input error has risen 1 mV above its value at small outputs, on a 20 mV/us ramp, over full scale |
| x2max, x3max | third order | model/decks/ota_swing.sp | the same for OTA2, which INT2 and INT3 each have |
| q1 | both | model/decks/int1_noise.sp | .noise of the phase-1 sampling network (S's charge, both sides) and of OTA1 in its integrating-phase network; OTA1's noise at G is sampled in both phases, and the CDS phase-table model gives the lasting step each sample leaves in x1 |
| q2 | both | model/decks/int2_noise.sp | .noise of Cs2's sampling network, both sides and both phases, times c2 (c1 in the third-order loop), and of OTA2 in its integrating-phase network, at x2 |
| q3 | third order | model/decks/int2_noise.sp | the same with INT3's c2, INT3 taken as INT2's circuit on its own OTA2 |

The noise is a seeded Gaussian sequence (seed 1) of those rms values, so it
is an estimate from .noise and not a simulated sample of the circuit's noise.
The adder's and comparator 2's noise is left out, because the loop shapes
it. model_sndr runs 131072 cycles with a -6 dBFS (0.5 FS) tone on bin 128,
500 Hz, and takes the SNDR over bins 4 to 512 (2 kHz) with a four-term
Blackman-Harris window (`scripts/irisum_spectrum.py`).

model_order3 runs the third-order parameter decks and the noise decks, then
the model four ways: the same tone without noise (row order3_sqnr) and with
it (order3_sndr), every DC input from -0.8 to +0.8 FS in steps of 0.05 FS
for 256 cycles without noise (order3_range, the worst window error), and
2000 cycles at 1.0 FS followed by 0.5 FS (order3_recovery, the error over
256 cycles starting 200 cycles after the step).

The dc bench starts the transistor dc deck at the corner, runs the
second-order parameter decks without the noise decks meanwhile, runs the
model for the same 256 decisions at the same input, and prints the
difference in ones (row model_agreement). The order3 bench does the same
with ORDER high at +0.7 FS: the whole circuit of benches/order3.sp and the
third-order model over the same 256 decisions. It prints the transistors'
error (order3_dc), the difference in ones (order3_agreement), and the
largest x3 at the end of phase 1 over the counted window, the transistors'
in volts over the model's (order3_x3_peak).

| Corner | a1 | e1 | vos1 (uV) | l1 | l2 | c2 | b2 | tie | q1 (uV rms) | q2 (uV rms) | SNDR (dB) | ones, model / transistors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.24990 | -2.0e-5 | 14.5 | 2.0e-9 | 5.9e-5 | 0.4999 | 0.2496 | -1 | 436 | 463 | 78.06 | 231 / 231 |
| ss_cold | 0.24990 | -6.1e-5 | 149.6 | 1.4e-9 | 4.8e-5 | 0.4998 | 0.2513 | +1 | 490 | 404 | 77.23 | 230 / 230 |
| ff_hot | 0.24989 | -6.4e-6 | 22.5 | 4.8e-9 | 9.5e-5 | 0.4999 | 0.2479 | +1 | 490 | 545 | 77.46 | 229 / 231 |

The table above is from an old run: the second-order parameters as the CI
run of commit e5211f7 printed them, before the third-order blocks, the held
first decision and the corner's own bias in the parameter decks. Its model
and transistor counts come from that run's model_dc bench, which the dc
bench has since replaced. In that run q1 held 93.8 uV a side of charge noise
at S and 169 uV of OTA1's noise at G at tt, which gave 416 of the 436 uV
with a lasting step of 1.74 times each sample of OTA1's noise.

The two tables below are the model_sndr and model_order3 benches of the
clean-clone CI run of commit 63d4053 (see Results), with the first
integrator and OTA1 from their extraction and every other block from its
schematic. The parameters that both benches read agree. tie is the sign of
vosc, the side to which comparator 1 decides an exactly balanced input.

| Corner | a1 | e1 | vos1 (uV) | l1 | l2 | c2 | b2 | tie | q1 (uV rms) | q2 (uV rms) | SNDR (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.24990 | -2.0e-5 | 14.7 | 4.5e-9 | 1.57e-4 | 0.4999 | 0.2496 | +1 | 342 | 462 | 79.39 |
| ss_cold | 0.24990 | -6.4e-5 | 149.7 | 5.4e-9 | 1.70e-4 | 0.4998 | 0.2513 | -1 | 323 | 393 | 80.05 |
| ff_hot | 0.24989 | -6.2e-6 | 22.6 | 4.9e-9 | 1.60e-4 | 0.4999 | 0.2479 | -1 | 425 | 564 | 78.43 |

| Corner | c1 | c2 | f1 | f2 | f3 | l3 | x1max (FS) | x2max, x3max (FS) | SQNR (dB) | SNDR (dB) | range, worst error | recovery error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.4999 | 0.4999 | 3.200 | 2.300 | 0.704 | 1.19e-4 | 1.385 | 1.444 | 100.21 | 81.40 | 0.625% FS at -0.10 FS | 0% FS |
| ss_cold | 0.4998 | 0.4999 | 3.209 | 2.310 | 0.709 | 1.27e-4 | 1.118 | 1.159 | 99.86 | 81.94 | 0.781% FS at 0 FS | 0% FS |
| ff_hot | 0.4999 | 0.4999 | 3.190 | 2.291 | 0.699 | 1.22e-4 | 1.403 | 1.465 | 100.77 | 79.49 | 0.625% FS at -0.10 FS | 0% FS |

At tt, q1 holds 224.8 uV of the phase-1 network (both sides, of which
123.8 uV is kT/C) and 180.7 uV of OTA1's noise at G, which leaves a lasting
step of 1.43 times itself. The third-order model's q2 and q3 equal the
second-order q2 at each corner, because c1 and INT3's c2 equal c2 within
0.01%. In the DC sweep of model_order3, x3 reaches its clip at every corner.

In the CI run of commit e5211f7 the first decision after the release was
made on an exactly balanced comparator, in the model and in the
transistors, and its outcome in the transistor run was set by the solver's
error, which no block deck can predict. At ff_hot the two took opposite
ties, which cost the 2 counts of that corner (doc/failures.md, First
decision after the release decided by the solver). With ORDER low that
decision is now held (design review R22), so the tie no longer sets the
count. With ORDER high it is not held, because it sees y = u, which ties
only at zero input.

## Decimator and the logic flow

`rtl/irisum_sinc2.sv` is a sinc-squared decimator by 128: two wrapping
16-bit integrators at 512 kHz, two differentiators at 4 kHz, a VALID strobe
and a 16-bit word of -16384 to +16384. `make rtl` runs its self-checking
testbench on the model's bitstream (ideal parameters): every word of a
-6 dBFS 500 Hz tone against `scripts/irisum_sinc2.py` bit for bit, a DC
stream's words against the mean of the bits each covers, all-ones and
all-zeros streams past the first integrator's wrap, and a reset test that
fails on any unknown output. On the model's tt bitstream of the CI run of
commit 63d4053 (model_sndr) the words read 70.2 dB SNDR against 79.4 dB for
the bitstream (`python3 scripts/irisum_sinc2.py sndr`), because a sinc-squared filter
after a second-order loop lets aliased quantization noise through, and the
2 kHz band edge droops 7.84 dB (0.45 dB at 500 Hz). The words suit telemetry
readings, and a finer filter can follow in the processor.

`flow/irisum_flow.sh DESIGN` runs the kit's stock OpenROAD flow on
sky130_fd_sc_hd with CORNERS = slow fast, then times the routed design at the
slow and the fast Liberty corner one at a time with a 5% derate, and counts
the router's DRC markers and the antenna violations. The bench wake_flow
(`make -s flow-wake`) prints its figures for the logic rows, and
`make flow-sinc2`, which CI runs, fails on any violation or negative slack
of the decimator.

| Design | Cells | Die | Violations | Setup slack, slow / fast | Hold slack, slow / fast | Flow time |
|---|---|---|---|---|---|---|
| irisum_wake | 44 (11 flops) | 60 x 60 um | 0 | 28.02 / 29.29 ns | 0.673 / 0.172 ns | 1.3 min (wake_flow) |
| irisum_sinc2 | 619 (88 flops) | 124.7 x 124.7 um | 0 | 48.10 / 49.24 ns | 0.878 / 0.238 ns | 2.5 min |

The worst setup slack of both is on the 50 ns bound of the asynchronous
ENABLE and RESET paths, and the paths from CLK to CLK have more than 850 ns.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | in | Differential input, 0.9 V +- 0.4 V each, from a 10 kohm source |
| VREFP, VREFN | in | References, 1.4 V and 0.4 V; full scale is VREFP - VREFN = 1.0 V differential |
| VCM | in | Common mode, 0.9 V |
| CLK | in | 512 kHz, 45 to 55% duty. Phase 1 follows CLK high and phase 2 follows CLK low |
| ENABLE | in | Asynchronous. High converts, low sleeps |
| RESET | in | Asynchronous, active high, forces sleep. It must be high while the supplies ramp, because the macro has no power-on reset |
| ORDER | in | Loop order: low for the second-order loop, high for the third-order loop. It is captured while the macro sleeps, so the order never changes while converting |
| DOUT | out | Bitstream. Capture it on the next rising CLK edge. A positive input gives more ones |
| READY | out | High once converting |
| VDDA, VDDD, VSS | supply | One 1.62 to 1.98 V supply routed as two pins, tied outside the macro and at most 50 mV apart. VDDD feeds only the wake-up logic |

The bitstream mean over N cycles is 2 x ones / N - 1, and its ideal value is
the differential input divided by full scale.

## Repository

| Folder | Contents |
|---|---|
| spice/ | One block a file: irisum_bias, irisum_ota1, irisum_int1, irisum_ota2, irisum_int2, irisum_int3 (third integrator), irisum_sum (the passive adder), irisum_comp, irisum_dsel (the decision select), irisum_clkgen and the generated irisum_wake. irisum_analog holds the bias, clocks, INT1 to INT3, the adder, both comparators, the select and the DOUT driver, and the top irisum_mod holds irisum_wake and irisum_analog |
| rtl/ | The wake-up state machine and the sinc-squared decimator in SystemVerilog |
| flow/ | Yosys synthesis of the wake-up logic with the Tcl script that writes its kit-cell SPICE netlist, and the OpenROAD flow script, configurations, constraints and timing checks of the wake-up logic and the decimator |
| benches/ | ngspice testbenches, one for each figure of the specification and of the third-order rows. wake_cosim.v and wake_cosim.inc let the long whole-circuit decks run the wake-up logic in Icarus (see Using it): wake_cosim.v wraps the gate-level netlist in one input and one output vector, and wake_cosim.inc is the analog side of each copy (kit buf_1 receivers, bridges at half of the corner's VDDD, and the kit buf_2 output buffers of the kit-cell netlist) |
| model/ | The real-number model of both loops and its run bench, the command that simulates its block decks (model/decks/) and runs it, and the charge-bookkeeping model of the first integrator's phase table |
| scripts/ | Python measurements of the benches' waveforms, the spectrum and SNDR, the decimator's reference filter, the wiring-capacitance report, the datasheet's plots, and the generator of the forced time points |
| layout/ | Magic Tcl scripts that draw irisum_ota1 and irisum_int1 from the kit's device generators |
| tests/ | Tests of the measurements, the spectrum, the decimator reference, the flow figures, the phase table and the forced time points, test inputs in tests/cases/, planted faults in tests/faults/, and the RTL testbenches in tests/rtl/ |
| signoff/ | The two sign-off configurations (the whole modulator, and the drawn core of kind analog), the locked copies of the limits, and the pending list |
| crossings/ | The crossed-corner configuration, outside signoff/ so that CI does not run it |
| doc/ | Datasheet with its plots, design review table, failure notes, the crossed-corner table and a picture of the drawn core |

## Using it

The project needs the `signoff` command of this machine, with ngspice,
Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with the
OpenROAD-flow-scripts under `FLOW_HOME`, and the SKY130 PDK under
`PDK_ROOT`. Only a run whose
last line is `SIGNOFF PASS` is signed off. Everything that is not met or not
built yet is listed in `signoff/pending`, and until that list is empty a run
ends in `SIGNOFF OPEN`.

Set up the Python packages (numpy, pytest, and matplotlib for the
datasheet's plots) and run the tests:

    python3 -m pip install -r requirements.txt
    make netlist test rtl            # rtl: wake-up logic on RTL and netlist, decimator
    make cosim                       # build/wake/irisum_wake_cosim.vvp and irisum_wake_cosim3.vvp

Draw the core, run the whole modulator at the typical corner, then every
check of the modulator and of the drawn core:

    make layout                      # build/layout/irisum_ota1.gds and irisum_int1.gds
    make sim BENCH=dc CORNER=tt      # signoff sim signoff/irisum.toml dc --corner tt
    make sim BENCH=model_sndr        # the model's SNDR at tt, with its block decks
    make sim BENCH=order3            # the whole circuit and the model with ORDER high
    make sim BENCH=model_order3      # the third-order model's SQNR, SNDR, range and recovery
    make flow-wake flow-sinc2        # OpenROAD flow of the wake-up logic and the decimator
    make signoff                     # signoff run signoff/irisum.toml
    signoff run signoff/irisum_int1.toml

To draw a bitstream from the model, with ideal parameters or with a
parameter file that a model_sndr or model_order3 run wrote (`--order 3` for
the third-order loop):

    python3 model/irisum_model.py stream --out bits.txt --u 0.3 --cycles 256
    python3 model/irisum_model.py stream --out bits3.txt --order 3 --u 0.7 --cycles 256
    python3 model/irisum_model.py stream --out tone.txt --tone --cycles 131072 \
        --params build/signoff/irisum/spec/model_sndr/tt/model_params.txt
    python3 scripts/irisum_spectrum.py tone.txt --bin 128
    python3 scripts/irisum_sinc2.py sndr tone.txt    # bitstream and decimated words

`bash .ci/run` does all of this from a clean clone.

The long whole-circuit decks (benches/dc.sp and benches/order3.sp through
benches/whole_dc.inc, and benches/sleep.sp) run the wake-up logic as
ngspice's d_cosim in Icarus. It is the gate-level netlist that `make netlist`
synthesizes from `rtl/irisum_wake.sv`, with the kit's functional Verilog
cell models at 0.3 ns a gate, so its flip-flops switch as events and no
solver step can race them. `make cosim` compiles it into
build/wake/irisum_wake_cosim.vvp, and into irisum_wake_cosim3.vvp for the
sleep bench, whose three copies run in one Icarus instance because Icarus
runs one design in a process. You must run `make cosim` before `signoff sim`
or `signoff run` of dc, order3 or sleep. `make sim` and `make signoff`
depend on it. The wake bench keeps the kit cells at transistor level at
every corner, as the wake_logic bench does, so the logic's own edges are
still simulated in ngspice.

The time points that the decks force around the CLK edges come from PWL
sources that `scripts/force_edges.py` writes (`make force-edges`):
benches/force_edges.inc, at every edge, for the wake and sleep decks, and
benches/force_edges_run.inc, through the first ten edges and then only
ahead of each edge, for the dc and order3 decks. tests/test_force_edges.py
fails when the committed files differ from the script's output.

The configuration also holds block benches with rows of the project's own:
comp (comparator resolution and decisions), clkgen (non-overlap and
early-phase lead), wake_logic (the kit-cell wake-up netlist through its edge
table in both orders) and dsel (the select's comparator clock pulses, D and
the delay to comparator 2). The benches dc_deck and order3_deck (the
transistor decks of dc and order3 alone, for `make ready-edges` and
`make bitstream-check`) and g_drift (6000 cycles of irisum_int1 at ff_hot)
have no row, so `signoff run` leaves them out. Run a bench alone with
`make sim BENCH=comp CORNER=ss_cold`, and the long one with `make g-drift`,
which takes about two hours. Its last
run, on the schematic before the core was drawn, held G's common mode between -1.9 and +3.9 mV of VCM
over 6000 cycles at ff_hot. `make netlist` rebuilds
`spice/irisum_wake.spice` from `rtl/irisum_wake.sv`, and CI fails if the
committed file differs.

Longer runs stay outside CI. `make crossings` runs each block's
shortest bench at the crossed corners (doc/crossings.md has the table of its
last run). `make ready-edges` runs the dc deck's first 14 cycles at 21 inputs
over +-0.8 FS and three corners and prints the edge on which READY rose in
each. `make bitstream-check` holds the whole-circuit decks' solver setting
to the acceptance rule of Irisum architecture (section CPU budget of CI):
each count of ones within 1 of the same deck's at reltol 1e-4 without KLU
and device bypass, and READY at edge 8, at tt and ss_cold, +0.8 and -0.5 FS
with ORDER low and +0.7 FS with ORDER high. Its reference runs take hours.
Its results are recorded in doc/failures.md. `make layout-picture` redraws doc/irisum_int1_layout.png from the
built layout with scripts/layout_png.py, and `make datasheet-plots` redraws
the datasheet's plots from the typical corner of the last `make signoff`.

## Long runs

The whole-circuit dc and order3 runs are the longest. The table gives each
item of the clean-clone CI run above (commit 63d4053) on 8 cores, from its
run folders' file times: the wall time of one run, with up to 16 signoff
workers and the parameter decks of the dc and order3 benches sharing the 8
cores, so a run's wall time is longer than its CPU time while the machine
is oversubscribed; and for dc and order3 the solver's own counts from
ngspice's `rusage all`, which do not depend on the host. `bash .ci/run`
printed its own total: "CPU time of the checks: 550.2 core-minutes (user
and system), wall time 82.3 minutes". The targets are those of Irisum
architecture, section CPU budget of CI.

| Item | Runs | Wall time of one run | Newton iterations of one run | Target, each (core-minutes in all) |
|---|---|---|---|---|
| dc, whole circuit and model, ORDER low | 4 (tt twice, ss_cold, ff_hot) | 63.4 to 64.3 min | 668,317 to 739,518 (ss_cold) | 25 (100) |
| order3, whole circuit and model, ORDER high | 3 | 53.2 to 56.9 min, started 16.0 to 19.1 min in | 713,049 to 775,488 (ss_cold) | 25 (75) |
| model_sndr, model_order3 | 3 each | 9.7 to 11.5 and 16.5 to 17.8 min | | 3 (18) |
| offset | 30 (tt, mismatch) | 2.7 to 4.0 min | | 1 (30) |
| wake, sleep | 3 each | 19.5 to 20.8 and 19.8 to 20.4 min | | 4 (24) |
| cte, in `signoff/irisum.toml` | 3 | 14.8 to 15.3 min | | 4.4 (26 for both configurations) |
| startup, ota1_loop, ota2_loop, int3, sum, comp, clkgen, dsel, wake_logic, wake_rtl, wake_flow | 24 | 5.4 min at most each | | (15) |
| Faults of `signoff/irisum.toml`, after the spec group | 4 faults, each fault's three corners at once | model_order3 5.2 to 5.3 min | | 5.4 of wall for the group (322 s) (20) |
| `signoff/irisum_int1.toml`, started after the layout beside the tests | 1, then 3 cte runs | 11.0 min for the configuration | | 5 (and cte above) |
| Before `signoff run`: Python packages, netlist check, cosim, layout, tests, RTL benches, decimator flow | 1 | 3.7 min | | |

Each item's own core-minutes were not recorded in this run: with more
workers than cores a run's wall time overstates its CPU time, and ngspice's
analysis time in the dc and order3 logs follows the wall time (3790 to 3844
s for the dc runs, whose processes showed 33.5 minutes of CPU at 56 minutes
of wall). The target column is the plan's; only the run's total of 550.2
core-minutes was measured, and the iteration counts stand in for the long
runs' share.

The spec group of `signoff/irisum.toml` took 73.2 minutes (4392 s), its
faults 5.4 and the whole run 82.3 minutes, inside the 90 minutes of wall
time; the 550.2 core-minutes miss the target of 330 and the aim of 240, and
on a 2-core machine they would take over four hours, so CI could not finish
within its cut there. This stands in signoff/pending as cpu_budget. The
memory in use peaked near 19.5 GB of the machine's 23 GB, while the three
sleep and three wake runs (about 1.8 GB each) ran beside the four dc runs
and the first order3 runs. No other work ran on the machine during the run.

Against the clean-clone run of commit 9607d2c on the same host (606.4
core-minutes, 115.8 minutes, spec group 5265 s, faults 879 s, then
`signoff/irisum_int1.toml` alone for about 10 minutes), four changes made
the difference (doc/failures.md, CI past its cut on a slower host):
`.ci/run` runs `signoff/irisum.toml` with twice as many workers as cores,
which started the order3 runs 16 to 19 minutes in instead of 31 to 35 and
ran each fault's three corners at once; it starts
`signoff/irisum_int1.toml` beside the tests; the cte and offset decks and
the first integrator's parameter deck take step ceilings of 10, 10 and 20
ns in place of 2, 2 and 5 (Step ceilings of the block decks); and the long
decks force the corners around the CLK edges through the wake-up only and
ring a 1.0 ns tank (Forced corners after the wake-up), which took 10.5 to
15.5% of the Newton iterations out of each dc and order3 run (dc at ss_cold
and +0.8 FS: 739,518 against 826,303).

The project's CI run of commit 1c1b609, with the decks of commit 2ed23c4,
did not finish within its 7200 s: its spec group alone took 6191 s. The
clean-clone run of commit 2ed23c4 itself had taken 66.2 minutes and 356.7
core-minutes with the same iteration counts as the run of 9607d2c here, so
the hosts differ by up to about 1.7 times in the time of the same solver
work, and the wall time of the run of 63d4053 on the slowest of them was not
measured.

With the wake-up logic in the solver and trtol 1 (the clean-clone CI run of
commit 3ea4493), each dc run took 61 to 68 minutes of one core, each order3
run 65 to 73, and CI 136 minutes and about 635 core-minutes. The logic in
Icarus, trtol 3 and breakpoints every 0.1 ns through each comparator
decision brought the dc runs to 38 to 42 minutes and the order3 runs to 50
to 54 (CI run of commit 72fe69c: 104.5 minutes and 474.3 core-minutes, with
reference runs sharing the machine for 11 minutes). The damped LC tank that
holds the step short through each decision without breakpoints took a
quarter of the time points out (doc/failures.md, The decision teeth's
breakpoints and the first integrator's step, and x3's peak in the long
decks).

The long decks pass the acceptance rule in both orders. The decks of commit
2ed23c4 were compared with six reference runs at reltol 1e-4 and trtol 1
without KLU and bypass (103 to 157 minutes of CPU each): every count of
ones came within 1 (0 counts apart in five runs, 1 at tt and -0.5 FS), with
READY at edge 8 and DOUT inside its window in all twelve (doc/failures.md,
Acceptance rule of the whole-circuit setting). The decks of commit 63d4053,
with the new corners and tank, ran whole at the same six points and at
ff_hot; their counts came within 1 of those references' counts (1 apart at
ss_cold +0.8 FS, tt -0.5 FS and tt +0.7 FS with ORDER high, 0 in the other
three), with READY at edge 8 and DOUT in its window in all eight. The
references were not rerun with the new corners and tank (doc/failures.md,
Forced corners after the wake-up).

## Open items

`signoff/pending` lists what is not met or not built, and CI prints it:

- sndr_stretch: the stretch SNDR of 80 dB. The model reads 78.4 dB at
  ff_hot (79.4 dB tt, 80.0 dB ss_cold), limited by OTA1's noise sampled at
  G in both phases. The row is printed and gates nothing.
- cpu_budget: the target of 330 core-minutes for CI and the aim of 240
  (Long runs: 550.2 core-minutes and 82.3 minutes in the CI run of commit
  63d4053, which meets the 90 minutes of wall time on this host; the 30
  minutes of one core for each dc and order3 run are not shown, because the
  runs shared oversubscribed cores, and their iteration counts are 10.5 to
  15.5% below those of the runs that took 28 to 30 minutes on the host of
  commit 2ed23c4).
