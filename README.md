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
error second order.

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

Every figure below comes from one `signoff run signoff/irisum.toml` on the
schematic netlists (hand-written blocks, kit devices, estimated wire loads,
no extracted layout) at the corners tt (1.8 V, 27 C), ss_cold (1.62 V,
-20 C, high R and C) and ff_hot (1.98 V, 105 C, low R and C). No model
figure exists yet. The run ended in SIGNOFF OPEN, with 17 of 22 rows met and
the other 5 on the pending list.

| Row | Limit | Worst (corner) | Other corners |
|---|---|---|---|
| dc_mean_typical, 256-cycle mean error at -0.5 FS | at most 2% FS | 0% (tt) | |
| dc_mean, 256-cycle mean error at +0.8 FS | at most 2% FS | 0.31% (every corner) | |
| charge_transfer, largest step at 55% CLK duty | at most 0.1% | 0.0020% (ss_cold) | 0.00093% tt, 0.00018% ff_hot |
| offset, input-referred, 30 mismatch samples | within 0.5 mV | -0.27 to +0.29 mV, 3 sigma about the mean (tt) | samples -0.20 to +0.18 mV |
| active_power | at most 60 uW | 31.8 uW (tt) | 22.0 uW ss_cold, 48.3 uW ff_hot, at +0.8 FS |
| powerdown_current, from VDDA | at most 1 uA | 0.020 uA (ff_hot) | 0.009 uA tt, 0.007 uA ss_cold |
| parked, integrator outputs from VCM asleep | at most 20 mV | 0.0005 mV (ff_hot) | |
| enable_to_ready | at most 20 us | 15.58 us (ss_cold) | 15.58 us tt and ff_hot |
| ready_order, least margin | at least 0 us | 0.000059 us (ff_hot) | 0.000085 us tt, 0.00018 us ss_cold |
| bias_startup, to 5% of final current | at most 6 us | 1.42 us (ss_cold) | 0.75 us tt, 0.57 us ff_hot |
| bias_started, IB1 | at least 0.1 uA | 0.385 uA (ss_cold) | 0.499 uA tt, 0.690 uA ff_hot |
| ota1_dm_phase_margin | at least 60 deg | 83.1 deg (ss_cold) | |
| ota1_cm_phase_margin | at least 45 deg | 89.8 deg (ff_hot) | |
| ota2_dm_phase_margin | at least 60 deg | 83.4 deg (ff_hot) | |
| ota2_cm_phase_margin | at least 45 deg | 84.3 deg (ff_hot) | |
| logic_bench, wake-up RTL testbench failures | 0 | 0 | |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | |
| powerdown_current_stretch | at most 0.2 uA | 0.020 uA (ff_hot) | stretch, met |
| sndr, sndr_stretch, model_agreement | | not measured | the model is not built yet |
| logic_route, logic_setup_slack, logic_hold_slack | | not measured | the OpenROAD flow is not run yet |

Other figures of the same run: the cte bench reads a DC gain from VIN to x1
of 0.2499 at every corner (Cs/Ci = 0.25). The dc bench reads DOUT 16.4 to
16.5 ns after CLK rises at ff_hot and 38.4 to 38.9 ns at ss_cold, and the
ideal loop's own 256-cycle error from reset is 0.78% FS at -0.5 FS and
0.31% at +0.8 FS. The reference pins carry 0.24 uA each at tt, -0.5 FS,
apart from the supplies. VDDA draws 17.6 uA at tt while converting.

The ready_order margin is one gate delay (59 ps at ff_hot), because READY
and the integrator reset come from flip-flops on the same CLK edge and READY
is gated by the reset flip-flop.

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
| tests/ | Tests of the measurements and the phase table, test inputs in tests/cases/, and the wake-up RTL testbench in tests/rtl/ |
| signoff/ | The sign-off configuration, the locked copy of the limits, and the pending list |
| doc/ | Design review table and failure notes |

## Using it

The project needs the `signoff` command of this machine, with ngspice,
Yosys, Icarus Verilog and the SKY130 PDK under `PDK_ROOT`. Only a run whose
last line is `SIGNOFF PASS` is signed off. Everything that is not met or not
built yet is listed in `signoff/pending`, and until that list is empty a run
ends in `SIGNOFF OPEN`.

Set up the Python packages and run the tests:

    python3 -m pip install -r requirements.txt
    make netlist test rtl

Run the whole modulator at the typical corner, then every check:

    make sim BENCH=dc CORNER=tt      # signoff sim signoff/irisum.toml dc --corner tt
    make signoff                     # signoff run signoff/irisum.toml

`bash .ci/run` does all of this from a clean clone.

The configuration also lists benches that no row names, which `signoff run`
leaves out: comp (comparator decisions, resolution time and hold through
phase 2), clkgen (non-overlap, early-phase lead, duty), wake_logic (the
kit-cell wake-up netlist through its edge table) and g_drift (6000 cycles of
irisum_int1 at ff_hot). Run one with `make sim BENCH=comp CORNER=ss_cold`,
and the long one with `make g-drift`, which takes about two hours. Its last
run on the schematic held G's common mode between -1.9 and +3.9 mV of VCM
over 6000 cycles at ff_hot. `make netlist` rebuilds
`spice/irisum_wake.spice` from `rtl/irisum_wake.sv`, and CI fails if the
committed file differs.

## Long runs

The whole-circuit dc run is the longest. In the run above, with the eight
cores each running one simulation, each bench took this long on one core:

| Bench | Runs in `signoff run` | Time of one run |
|---|---|---|
| dc | 4 (tt twice, ss_cold, ff_hot) | 34 to 37 min (ss_cold 37 min) |
| wake | 3 | 6.4 to 6.8 min |
| offset | 30 (tt, mismatch) | 2.3 to 2.4 min |
| cte | 3 | 4.1 to 4.6 min |
| sleep | 3 | 0.8 to 0.9 min |
| startup, ota1_loop, ota2_loop, wake_rtl | 3, 3, 3, 1 | under 10 s |

The dc run misses the budget of 10 minutes of one core at ss_cold that
Irisum architecture sets (Benches and rows) by
a factor of 3.7, and the whole run takes about 250 core-minutes (37 minutes
on 8 cores). The solver settings that it needs are explained in
doc/failures.md. This stands in signoff/pending as cpu_budget.
