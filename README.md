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

RESULTS_TABLE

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

`bash .ci/run` does all of this from a clean clone. `make netlist` rebuilds
`spice/irisum_wake.spice` from `rtl/irisum_wake.sv`, and CI fails if the
committed file differs.

## Long runs

CPU_TABLE
