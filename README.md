# Irisum

Irisum is a second-order, one-bit, fully differential switched-capacitor
delta-sigma modulator on SKY130 1.8 V devices. It is a hard macro for a
processor's power controller, which digitizes an on-die telemetry voltage
to 74 dB SNDR in a 2 kHz band at under 60 uW and sleeps below 1 uA between
readings, from a 1.62 to 1.98 V supply over -20 to 105 C.

The loop is a scaled Boser-Wooley structure with two delaying integrators,
run from a 512 kHz clock (oversampling ratio 128). The first integrator
samples the input against a stored virtual ground (correlated double
sampling), which cancels its OTA's offset and leaves the OTA's finite-gain
error second order. The first integrator and its OTA are drawn in Magic
from Tcl scripts, checked by DRC and LVS, and every bench that holds them
simulates their extracted netlist.

```
            10 k                 x1                  x2
 VINP/VINN --/\/-- [INT1: CDS, OTA1] ---> [INT2: OTA2] ---> [COMP: StrongARM + SR] --+--> DOUT
                       ^ DAC +-Vref         ^ DAC                                    |
                       +--------------------+------------------- D, DB -------------+
 CLK --> [WAKE FSM, VDDD] --> bias_en, clk_en, int_rst, READY
 CLK --> [CLKGEN, gated by clk_en] --> P1 P1E P2 P2E (and complements) --> INT1, INT2, COMP
 [BIAS: beta multiplier + start-up, gated by bias_en] --> IB1 (OTA1), IB2 (OTA2)
```

## Results

Every figure below comes from one clean-clone run of `bash .ci/run` (commit
d1c1904), which ran `signoff run` on both configurations at the corners tt
(1.8 V, 27 C), ss_cold (1.62 V, -20 C, high R and C) and ff_hot (1.98 V,
105 C, low R and C). irisum_int1 and irisum_ota1 were simulated from their
extracted layout (capacitance only) in every bench that holds them (dc, wake,
sleep, cte, offset, ota1_loop). Every other block was simulated from its
hand-written schematic with estimated wire loads. No model figure exists yet.
`signoff/irisum.toml` ended in SIGNOFF OPEN, with 17 of 22 rows met and the
other 5 on the pending list. In that run `signoff/irisum_int1.toml` passed DRC,
LVS, extraction, its charge_transfer row and its planted fault, and failed
only on four unbounded goals that no run could see, which were then removed
(a second clean-clone run of the whole of CI after that change, commit 77c4afb, exited 0 in 3029 s: `signoff/irisum.toml` again SIGNOFF OPEN with 17 of 22 rows, `signoff/irisum_int1.toml` SIGNOFF PASS).

| Row | Limit | Worst (corner) | Other corners | Netlist |
|---|---|---|---|---|
| dc_mean_typical, 256-cycle mean error at -0.5 FS | at most 2% FS | 0% (tt) | | extracted core |
| dc_mean, 256-cycle mean error at +0.8 FS | at most 2% FS | 0.47% (tt, ff_hot) | 0.31% ss_cold | extracted core |
| charge_transfer, largest step at 55% CLK duty | at most 0.1% | 0.0055% (ss_cold) | 0.0021% tt, 0.00080% ff_hot | extracted core |
| offset, input-referred, 30 mismatch samples | within 0.5 mV | -0.23 to +0.34 mV, 3 sigma about the mean (tt) | samples -0.09 to +0.30 mV | extracted core |
| active_power | at most 60 uW | 33.0 uW (tt) | 23.0 uW ss_cold, 49.7 uW ff_hot, at +0.8 FS | extracted core |
| powerdown_current, from VDDA | at most 1 uA | 0.019 uA (ff_hot) | 0.009 uA tt, 0.007 uA ss_cold | extracted core |
| parked, integrator outputs from VCM asleep | at most 20 mV | 0.0045 mV (ss_cold) | | extracted core |
| enable_to_ready | at most 20 us | 15.58 us (ss_cold) | 15.58 us tt and ff_hot | extracted core |
| ready_order, least margin | at least 0 us | 1.953 us (tt, ss_cold) | 1.953 us ff_hot | extracted core |
| bias_startup, to 5% of final current | at most 6 us | 1.42 us (ss_cold) | 0.56 us at best | schematic |
| bias_started, IB1 | at least 0.1 uA | 0.385 uA (ss_cold) | 0.690 uA at most | schematic |
| ota1_dm_phase_margin | at least 60 deg | 80.6 deg (ss_cold) | up to 84.7 deg | extracted OTA1 |
| ota1_cm_phase_margin | at least 45 deg | 95.0 deg (ff_hot) | up to 119.7 deg | extracted OTA1 |
| ota2_dm_phase_margin | at least 60 deg | 83.4 deg (ff_hot) | | schematic |
| ota2_cm_phase_margin | at least 45 deg | 84.3 deg (ff_hot) | | schematic |
| logic_bench, wake-up RTL testbench failures | 0 | 0 | | RTL |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | | RTL |
| powerdown_current_stretch | at most 0.2 uA | 0.019 uA (ff_hot) | stretch, met | extracted core |
| sndr, sndr_stretch, model_agreement | | not measured | the model is not built yet | |
| logic_route, logic_setup_slack, logic_hold_slack | | not measured | the OpenROAD flow is not run yet | |

Other figures of the same run: the cte bench reads a DC gain from VIN to x1
of 0.2499 at every corner (Cs/Ci = 0.25). The dc bench reads DOUT 18.1 to
18.2 ns after CLK rises at ff_hot and 41.5 to 41.8 ns at ss_cold, and the
ideal loop's own 256-cycle error is 0.78% FS at -0.5 FS and 0.31% at
+0.8 FS. The reference pins carry 0.25 uA each at tt, -0.5 FS, apart from
the supplies. VDDA draws 18.2 uA and VDDD 0.07 uA at tt while converting. In
the wake bench READY rises at edge 8 and the integrators are released at
edge 7, so ready_order reads one clock period less the latest settling. The
sleep bench's worst case is CLK running from reset (copy a), and with CLK
stopped high or low after ENABLE falls, VDDA draws 0.4 to 9 nA. The planted
start-up fault (tests/faults/bias_kick_polarity.patch) was caught by
bias_started at every corner.

### Drawn core

irisum_int1 is one Magic cell of 192.4 x 223.6 um (43,018 um2) with
irisum_ota1 (147.3 x 51.7 um, 7,622 um2) inside it. The capacitor array of
52 units and its dummy ring is placed in point-symmetric pairs about its
centre, and side N of the switch column is drawn as the mirror image of
side P. The figures come from the same run of `signoff/irisum_int1.toml`.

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | in | Differential input, 0.9 V +- 0.4 V each, from a 10 kohm source |
| VREFP, VREFN | in | References, 1.4 V and 0.4 V; full scale is VREFP - VREFN = 1.0 V differential |
| VCM | in | Common mode, 0.9 V |
| CLK | in | 512 kHz, 45 to 55% duty. Phase 1 follows CLK high and phase 2 follows CLK low |
| ENABLE | in | Asynchronous. High converts, low sleeps |
| RESET | in | Asynchronous, active high, forces sleep. It must be high while the supplies ramp, because the macro has no power-on reset |
| DOUT | out | Bitstream. Capture it on the next rising CLK edge. A positive input gives more ones |
| READY | out | High once converting |
| VDDA, VDDD, VSS | supply | One 1.62 to 1.98 V supply routed as two pins, tied outside the macro and at most 50 mV apart. VDDD feeds only the wake-up logic |

The bitstream mean over N cycles is 2 x ones / N - 1, and its ideal value is
the differential input divided by full scale.

## Repository

| Folder | Contents |
|---|---|
| spice/ | One block a file: irisum_bias, irisum_ota1, irisum_int1, irisum_ota2, irisum_int2, irisum_comp, irisum_clkgen, the generated irisum_wake, and the top irisum_mod |
| rtl/ | The wake-up state machine in SystemVerilog |
| flow/ | Yosys synthesis of the wake-up logic and the Tcl script that writes its kit-cell SPICE netlist |
| benches/ | ngspice testbenches, one for each figure of the specification |
| scripts/ | Python measurements of the benches' waveforms |
| model/ | The charge-bookkeeping model of the first integrator's phase table |
| layout/ | Magic Tcl scripts that draw irisum_ota1 and irisum_int1 from the kit's device generators |
| tests/ | Tests of the measurements and the phase table, test inputs in tests/cases/, planted faults in tests/faults/, and the wake-up RTL testbench in tests/rtl/ |
| signoff/ | The two sign-off configurations (the whole modulator, and the drawn core of kind analog), the locked copies of the limits, and the pending list |
| crossings/ | The crossed-corner configuration, outside signoff/ so that CI does not run it |
| doc/ | Design review table, failure notes, the crossed-corner table and a picture of the drawn core |

## Using it

The project needs the `signoff` command of this machine, with ngspice,
Yosys, Icarus Verilog, Magic, Netgen, KLayout and the SKY130 PDK under
`PDK_ROOT`. Only a run whose
last line is `SIGNOFF PASS` is signed off. Everything that is not met or not
built yet is listed in `signoff/pending`, and until that list is empty a run
ends in `SIGNOFF OPEN`.

Set up the Python packages and run the tests:

    python3 -m pip install -r requirements.txt
    make netlist test rtl

Draw the core, run the whole modulator at the typical corner, then every
check of the modulator and of the drawn core:

    make layout                      # build/layout/irisum_ota1.gds and irisum_int1.gds
    make sim BENCH=dc CORNER=tt      # signoff sim signoff/irisum.toml dc --corner tt
    make signoff                     # signoff run signoff/irisum.toml
    signoff run signoff/irisum_int1.toml

`bash .ci/run` does all of this from a clean clone.

The configuration also lists benches that no row names, which `signoff run`
leaves out: comp (comparator decisions, resolution time and hold through
phase 2), clkgen (non-overlap, early-phase lead, duty), wake_logic (the
kit-cell wake-up netlist through its edge table) and g_drift (6000 cycles of
irisum_int1 at ff_hot). Run one with `make sim BENCH=comp CORNER=ss_cold`,
and the long one with `make g-drift`, which takes about two hours. Its last
run, on the schematic before the core was drawn, held G's common mode between -1.9 and +3.9 mV of VCM
over 6000 cycles at ff_hot. `make netlist` rebuilds
`spice/irisum_wake.spice` from `rtl/irisum_wake.sv`, and CI fails if the
committed file differs.

Three longer runs stay outside CI. `make crossings` runs each block's
shortest bench at the crossed corners (doc/crossings.md has the table of its
last run). `make bitstream-check` compares the dc deck's bitstreams at tt and
ss_cold, +0.8 and -0.5 FS, with the same deck at reltol 1e-4 (about 2.5 hours
on three cores). The target as a whole has not been run. Its reference runs
were made by hand at ss_cold, +0.8 and -0.5 FS, and at +0.8 FS today's deck
differs from the reference from the first bit, compared over 20 bits
(doc/failures.md, Whole-circuit run too slow). `make layout-picture` redraws doc/irisum_int1_layout.png from the
built layout with scripts/layout_png.py.

## Long runs

The whole-circuit dc run is the longest. The times below are the wall times
of each run in the clean-clone run above, with `signoff run` keeping the
eight cores busy, so one run had about one core. The whole of `bash .ci/run`
took 45 minutes (2699 s), of which the spec group of `signoff/irisum.toml`
took 38 minutes.

| Bench | Runs in `signoff run` | Time of one run | Target of Irisum architecture (CPU budget of CI) |
|---|---|---|---|
| dc | 4 (tt twice, ss_cold, ff_hot) | 34 to 38 min | 10 min |
| wake | 3 | 5.8 to 6.8 min | 4 min |
| sleep | 3 (three copies each) | 8.0 to 8.8 min | 4 min |
| offset | 30 (tt, mismatch) | 0.8 to 1.2 min | 1 min |
| cte | 3 in each configuration | 5.6 to 6.2 min | 4.4 min |
| startup, ota1_loop, ota2_loop, wake_rtl | 3, 3, 3, 1 | under 15 s | |
| irisum_int1.toml: layout, DRC, LVS, extraction | 1 | under 1 min | 5 min |
| faults | 2 (start-up on its row, layout on lvs) | 15 s and 2 s | |

Measured alone on one core, a dc run takes 26.5 minutes at ss_cold on the
extracted core, and wake 4.1 to 4.5 minutes a corner. The dc run misses its
10 minutes by a factor of 2.7. No faster solver setting passes the rule of an
equal 256-bit stream, which today's deck itself fails, because the first
decision after the release sees almost no input (doc/failures.md,
Whole-circuit run too slow). This stands in signoff/pending as cpu_budget.
