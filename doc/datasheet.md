# Irisum datasheet

Irisum is a one-bit, fully differential switched-capacitor delta-sigma modulator for SKY130 1.8 V devices. It is a hard macro that digitizes an on-die telemetry voltage in a 2 kHz band for a processor's power controller, and it sleeps between readings. You give it a differential input, a reference pair, a common-mode voltage and a 512 kHz clock, and it returns a bitstream whose density of ones follows the input. With ORDER low the loop is a scaled Boser-Wooley structure of second order with two delaying integrators (oversampling ratio 128), and with ORDER high the same first integrator drives a third-order loop with input feed-forward (see Loop orders). The first integrator samples the input against a stored virtual ground (correlated double sampling, CDS), which cancels its OTA's offset and leaves the OTA's finite-gain error second order. A wake-up state machine on its own supply pin starts the bias, releases the integrators and raises READY.

```
 Second order, ORDER low
            10 k                 x1                  x2
 VINP/VINN --/\/-- [INT1: CDS, OTA1] ---> [INT2: OTA2] ---> [COMP: StrongARM + SR] --+--> DOUT
                       ^ DAC +-Vref         ^ DAC                                    |
                       +--------------------+------------------- D, DB -------------+
 CLK --> [WAKE FSM, VDDD] --> bias_en, clk_en, int_rst, READY
 CLK --> [CLKGEN, gated by clk_en] --> P1 P1E P2 P2E (and complements) --> INT1, INT2, COMP
 [BIAS: beta multiplier + start-up, gated by bias_en] --> IB1 (OTA1), IB2 (OTA2)
```

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VINP, VINN | in | analog | Differential input, 0.9 V +- 0.4 V each, from a 10 kohm source |
| VREFP, VREFN | in | analog | References, 1.4 V and 0.4 V. Full scale (FS) is VREFP - VREFN = 1.0 V differential |
| VCM | in | analog | Common mode, 0.9 V |
| CLK | in | VDDD | 512 kHz, 45 to 55% duty. Phase 1 follows CLK high and phase 2 follows CLK low |
| ENABLE | in | VDDD | Asynchronous. High converts, low sleeps |
| RESET | in | VDDD | Asynchronous, active high, forces sleep. It must be high while the supplies ramp, because the macro has no power-on reset |
| ORDER | in | VDDD | Loop order: low for the second-order loop, high for the third-order loop. It is captured while the macro sleeps, so the order never changes while converting |
| DOUT | out | VDDA | Bitstream. Capture it on the next rising CLK edge. A positive input gives more ones |
| READY | out | VDDD | High once converting |
| VDDA, VDDD, VSS | supply | | One 1.62 to 1.98 V supply routed as two pins, tied outside the macro and at most 50 mV apart. VDDD feeds only the wake-up logic, VDDA every analog block, the clock generator and the DOUT driver |

With ENABLE low, no OTA, comparator or bias branch draws current, the clock phases stop with P1 and P2 low, and both integrators are parked at VCM. CLK may run, or stop high or low, while the macro sleeps.

### Timing

The comparator decides at the start of phase 1, so DOUT changes shortly after each rising CLK edge and holds until just after the next one. ENABLE to READY and bias start-up are rows of the specification, and the DOUT window is the receiver timing that Irisum architecture (Pins) sets. The measured figures come from the clean-clone CI run of commit 2ed23c4 (`bash .ci/run`, which runs `signoff run`), in which the first integrator and its OTA were simulated from their extracted layout.

| Parameter | Limit | Measured | Bench |
|---|---|---|---|
| CLK frequency | 512 kHz | | |
| CLK duty | 45 to 55% | | |
| DOUT valid after a rising CLK edge | at most 150 ns (ss_cold) | 45.2 to 48.4 ns at ss_cold with ORDER low, 56.6 to 59.7 ns with ORDER high | dc, order3 |
| DOUT held after the next rising CLK edge | at least 5 ns (ff_hot) | 19.5 to 20.6 ns at ff_hot with ORDER low, 25.0 to 26.1 ns with ORDER high | dc, order3 |
| ENABLE to READY | at most 20 us | 15.58 us at tt, ss_cold and ff_hot | wake |
| Bias start-up, to 5% of final current | at most 6 us | 1.45 us at ss_cold (schematic) | startup |
| RESET while the supplies ramp | high | | wake (supply ramp case) |

READY rises on the eighth rising CLK edge after ENABLE rises. The bias starts as soon as ENABLE rises with RESET low. ENABLE passes a two-flop synchronizer, the clock phases start after edge 5, and the integrators are held at VCM until int_rst falls at edge 7, one clock period before READY. ENABLE falling or RESET rising returns the macro to sleep at once, with READY falling first.

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| Supply, VDDA and VDDD | 1.62 | 1.8 | 1.98 | V | VDDA and VDDD at most 50 mV apart |
| Temperature | -20 | 27 | 105 | C | |
| VCM | | 0.9 | | V | |
| VREFP | | 1.4 | | V | |
| VREFN | | 0.4 | | V | |
| Input, VINP - VINN | -0.8 | | +0.8 | FS | 1.6 Vpp differential, -1.9 dBFS |
| Input source resistance | | 10 | | kohm | each pin |
| Reference and VCM source resistance | | 100 | | ohm | as in every bench |
| CLK frequency | | 512 | | kHz | 2 kHz band at oversampling ratio 128 |
| CLK duty | 45 | | 55 | % | |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, high resistance and capacitance) and ff_hot (1.98 V, 105 C, low resistance and capacitance). The benches drive CLK, ENABLE and RESET through a kit buffer (sky130_fd_sc_hd__buf_2) from 1 ns edges, and load DOUT and READY each with a kit flip-flop D pin and 20 fF.

## Using the bitstream

Count the ones in N bits of DOUT, captured on rising CLK edges. The mean of the stream is

    mean = 2 x ones / N - 1

and its ideal value is the differential input divided by full scale, (VINP - VINN) / (VREFP - VREFN). A positive input gives more ones. An input of +0.5 FS gives 75% ones and -0.5 FS gives 25%.

Start counting with the first bit captured after READY rises. A mean taken over a short window carries the loop's own end error, (x1[N] - x1[0]) / (a1 N), because the first integrator's state at the ends of the window is not part of the count. For the ideal loop over the 256 bits from READY, which are the second to the 257th decision after the integrators are released, this is up to 1.23% FS over the input range (1.225% FS at -0.731 FS, from the tests of scripts/irisum_measure.py), 0.78% FS at -0.5 FS and 0.47% FS at +0.8 FS. The error falls as 1/N, so a longer window or the decimator reduces it.

## Loop orders

The ORDER pin selects the loop. The wake-up logic captures ORDER while the macro sleeps and holds it until the macro sleeps again, so the order never changes while converting. Set ORDER before ENABLE rises, because a change while converting takes effect only at the next wake-up. Both loops share the drawn first integrator, the clocks, the wake-up sequence and the meaning of the bitstream, so Using the bitstream holds for both.

```
 Third order, ORDER high (CIFF)
            10 k                 x1                  x2                  x3
 VINP/VINN --/\/-- [INT1: CDS, OTA1] -+-> [INT2: OTA2] -+-> [INT3: OTA3] -+
      |                ^ DAC +-Vref    |    (no DAC)     |                 |
      |                |               v                 v                 v
      +----------------|-------> [SUM: u + 3.20 x1 + 2.30 x2 + 0.704 x3] --> [COMP2] --+
                       |                                                               |
                       +-------------------------------- D, DB <-- [DSEL] <-----------+--> DOUT
```

| | Second order, ORDER low | Third order, ORDER high |
|---|---|---|
| Loop | Scaled Boser-Wooley, two delaying integrators | Input feed-forward (CIFF), three integrators and a passive adder, with a1 = 0.25, c1 = c2 = 0.5 and weights f1 = 3.20, f2 = 2.30, f3 = 0.704 |
| Input range | -0.8 to +0.8 FS | -0.8 to +0.8 FS |
| Second integrator | Takes D through its DAC capacitor (Cd2, 125 fF) | Loses its DAC. The Cd2 plate stays at VCM in both phases |
| Third integrator, adder and comparator 2 | Unbiased and parked at VCM | Biased (IB3 to OTA3, comparator 2 enabled by ord3) and clocked |
| D taken from | Comparator 1 on x2, through the select | Comparator 2 on the adder's sum, through the select |
| First decision after the release | Held. D stays low through the decision at edge 7, so the first integration takes v = -1 in every run | Not held, because that decision sees the input alone |
| Rows | The specification's | The project's own (Rows of the third-order loop) |

Each state of the third-order loop swings less than in the second-order loop, because with the input fed forward the first integrator sees only shaped quantization noise. In the model's DC sweep x3 reaches its clip at every corner, and every DC input of the range still converts (row order3_range, worst window error 0.63 to 0.78% FS in the model_order3 runs named below).

The table below gives each mode at each corner, from the clean-clone CI run of commit 63d4053 (`bash .ci/run`). The SNDR figures come from the model with noise estimated from .noise, because ngspice's devices are silent in transient, on parameters from block decks at the corner with the first integrator and OTA1 from their extracted layout. The power figures come from the whole circuit on transistors: the dc bench with ORDER low and the order3 bench with ORDER high (power_uw, VDDA and VDDD together).

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Input range, both orders | -0.8 to +0.8 FS | -0.8 to +0.8 FS | -0.8 to +0.8 FS | rows dc_mean and order3_range |
| SNDR, second order | 79.4 dB | 80.0 dB | 78.4 dB | model_sndr, model with noise estimated from .noise |
| SNDR, third order | 81.4 dB | 81.9 dB | 79.5 dB | model_order3, model with noise estimated from .noise |
| SQNR, third order | 100.2 dB | 99.9 dB | 100.8 dB | model_order3, model without noise |
| Active power, second order | 33.2 uW at -0.5 FS, 33.1 uW at +0.8 FS | 23.1 uW at +0.8 FS | 50.0 uW at +0.8 FS | dc bench, transistors, extracted core |
| Active power, third order, +0.7 FS | 39.6 uW | 27.6 uW | 59.8 uW | order3 bench, transistors, extracted core |

The third order gains 1.1 to 2.0 dB of SNDR over the second order at each corner, because thermal noise, not quantization noise, sets both (Noise in the third order).

### Noise in the third order

Thermal noise stays the first integrator's. Its sampled kT/C noise and OTA1's noise reach the output unshaped in both loops, while the noise of the second and third integrators, the adder and comparator 2 is shaped by the loop. The third order lowers only the quantization noise (100.0 dB SQNR on the ideal loop against 85.4 dB for the second-order loop, Irisum architecture, section Third-order loop), so its SNDR sits at the same thermal floor. The model's q1 is the same in both loops at a corner, its q2 takes c1 in place of c2, and its q3 takes INT3 as INT2's circuit on its own OTA2. The 80 dB stretch row is judged on the second-order loop.

The noise budget of both orders, as the model takes it at each corner: q1, q2 and q3 are the rms noise that each sample adds to x1, x2 and x3, from the .noise decks of The model (README), in the CI run of commit 63d4053.

| Corner | q1, both orders | q2, second order | q2 and q3, third order | SNDR, second / third order |
|---|---|---|---|---|
| tt | 342 uV | 462 uV | 462 and 462 uV | 79.4 / 81.4 dB |
| ss_cold | 323 uV | 393 uV | 393 and 393 uV | 80.0 / 81.9 dB |
| ff_hot | 425 uV | 564 uV | 564 and 564 uV | 78.4 / 79.5 dB |

q1 is the first integrator's: at tt 224.8 uV of the phase-1 network (both sides, of which 123.8 uV is kT/C) and 180.7 uV of OTA1's noise at G, which leaves a lasting step of 1.43 times itself. It reaches the output unshaped in both orders and sets the floor. q2 and q3 are shaped by the loop, so the third order's extra integrator adds no floor of its own.

### Power in the third order

With ORDER high, OTA3 adds 3 uA and comparator 2 about 0.1 uA, about 6 uW at tt (Irisum architecture, section Third-order loop), so the budget is about 39 uW against the 60 uW row. The whole circuit measured as below in the CI run of commit 63d4053 (dc bench at +0.8 FS with ORDER low, order3 bench at +0.7 FS with ORDER high, transistors with the extracted core):

| Corner | Supply | ORDER low: VDDA, VDDD, power | ORDER high: VDDA, VDDD, power | Added by the third order |
|---|---|---|---|---|
| tt | 1.8 V | 18.3 uA, 0.037 uA, 33.1 uW | 21.9 uA, 0.037 uA, 39.6 uW | 3.6 uA, 6.5 uW |
| ss_cold | 1.62 V | 14.3 uA, 0.031 uA, 23.1 uW | 17.0 uA, 0.032 uA, 27.6 uW | 2.8 uA, 4.5 uW |
| ff_hot | 1.98 V | 25.2 uA, 0.056 uA, 50.0 uW | 30.2 uA, 0.056 uA, 59.8 uW | 5.0 uA, 9.8 uW |

At ff_hot the third-order loop draws 59.8 uW, 0.2 uW inside the 60 uW of the specification's active_power row, which is judged at tt with ORDER low (33.2 uW). This is the least margin of any mode and corner. The reference pins carry 0.16 to 0.23 uA each in both orders at +0.7 and +0.8 FS apart from the supplies.
 The adder carries only switched charge. With ORDER low, the third integrator, OTA3 and comparator 2 are unbiased and parked, and in sleep every one of them is off, so the sleep rows hold for both values of ORDER.

### Rows of the third-order loop

The specification's rows judge the second-order loop. The third-order loop is held to rows of the project's own in `signoff/irisum.toml`, at tt, ss_cold and ff_hot. A count of ones cannot tell a working third integrator from a dead one, so the SQNR and the x3 peak carry that check.

| Row | Bench | Limit | What it checks |
|---|---|---|---|
| order3_dc | order3 (whole circuit, transistors) | at most 2% FS | 256-cycle mean at +0.7 FS against the input |
| order3_agreement | order3 | at most 2 counts | Count of ones over the same 256 decisions, model against transistors |
| order3_x3_peak | order3 | 0.7 to 1.3 | Largest x3 over the window, transistors over model. A dead or reversed third integrator moves it (design review R23 and R28) |
| order3_sqnr | model_order3 | at least 95 dB | -6 dBFS 500 Hz tone, model without noise. The ideal loop reads 100.0 dB, and 83.7 dB with the third integrator dead |
| order3_sndr | model_order3 | at least 74 dB | The same tone with noise estimated from .noise |
| order3_range | model_order3 | at most 2% FS | Worst 256-cycle error over every DC input from -0.8 to +0.8 FS in steps of 0.05 FS |
| order3_recovery | model_order3 | at most 2% FS | 2000 cycles at 1.0 FS, then 0.5 FS. Error over 256 cycles starting 200 cycles after the overload ends |
| order3_adder_weights | sum | at most 5% | Largest error of the x1, x2 and x3 weights over the input's, against 3.20, 2.30 and 0.704 |
| order3_adder_settled | sum | at least 0 ns | Margin from the adder's common node settling to comparator 2's clock |
| order3_int3_gain | int3 | 0.475 to 0.525 | One step of x3 over x2 (c2 = 0.5) |

The planted fault `tests/faults/int3_bias_switch_swapped.patch` leaves OTA3 unbiased and must fail order3_sqnr.

### Decimating the third-order bitstream

The sinc-squared decimator wastes the third order. On the ideal loop the sinc-squared words read 70.2 dB, against 98.2 dB with sinc-cubed words (Irisum architecture, section Third-order loop). In third-order mode, take the bitstream into a sinc-cubed or sharper filter in the processor.

## Sizing budget

### How the first integrator works

Each side of the first integrator carries three capacitor groups around a summing node S and the OTA input G. The hold capacitor Ch sits between S and G for good, and the left plate of the integrating capacitor Ci moves between G and S.

| Phase | S | Cs plates | Ci plates | What happens |
|---|---|---|---|---|
| 1 | tied to VCM | VIN, S | G, OUT | Cs samples VIN against VCM. The OTA stays in feedback through Ci, so OUT holds x1 for the second integrator, and Ch stores the OTA's input error |
| 2 | released | VDAC, S | S, OUT | Cs moves Cs (VIN - VDAC) onto Ci, while Ch holds G at the stored virtual ground |

The loop is x1[n+1] = x1[n] + a1 (u - v) and x2[n+1] = x2[n] + c2 x1[n] - b2 v, with a1 = 0.25, c2 = 0.5 and b2 = 0.25. The switches at S open on the early phases P1E and P2E, and the input and DAC switches on P1 and P2 (bottom-plate sampling).

### Conditions and equations

The first integrator is sized at ss_cold (1.62 V, -20 C), where the OTA is slowest, with the integrating phase the short half of a 45:55 clock, 879 ns long. Taking out the non-overlap (28.0 ns) and the early-phase lead (9.5 ns) that the clkgen bench reads at ss_cold (schematic, Design failures, Clock generator) leaves 841 ns, and the budget uses 820 ns as Irisum architecture does. At tt the clkgen bench reads 862 ns for the short phase. Irisum architecture (First integrator) assumes the bias at 0.8 of typical at ss_cold. The startup bench reads IB1 = 0.385 uA at ss_cold in the sign-off run and 0.499 uA at tt in its run for the power budget below (schematic), so 0.77 of typical, which is used here.

The equations are those of Integrated Analog Systems, Lecture 5: Nonidealities in SC circuits (sections Charge transfer error, Leakage currents of switches, and Noise in SC-circuits). Every value in this section is a calculation unless a bench is named beside it.

### Capacitors

Every capacitor is built from cap_mim_m3_1 units of 11.03 x 11.03 um. The kit's area and perimeter coefficients (2 fF/um2 and 0.19 fF/um, after its 0.025 um edge bias) give 250.6 fF a unit at typical.

| Capacitor | Units per side | Value | Sets |
|---|---|---|---|
| Cs | 4 | 1.00 pF | kT/C noise |
| Ci | 16 | 4.01 pF | a1 = Cs / Ci = 0.25 |
| Ch | 6 | 1.50 pF | feedback factor, large against the 0.12 pF at G |

The values match Irisum architecture. Magic's extraction adds 3.6 fF between the plates of every unit (see Design failures, MIM overlap counted as wiring), which leaves the ratio unchanged. The cte bench reads a DC gain from VIN to x1 of 0.2499 at every corner (sign-off run, extracted layout).

### Sampling capacitor from kT/C

Each side samples kT/Cs in each of the two phases, so the differential input sees about 4kT/Cs. Ch stores the noise of the phase-1 virtual ground and adds it again in phase 2, which doubles it. The noise spreads over half the clock rate, and the oversampling ratio keeps 1/128 of it in band:

    vn^2 = 2 x 4kT / (Cs x OSR)

A -6 dBFS tone is 0.5 V in amplitude, 354 mV rms. The 74 dB SNDR row therefore leaves 70.5 uV rms for every noise and distortion term together, and the 80 dB stretch row leaves 35.4 uV.

| Cs | In-band kT/C noise at 27 C | At 105 C | SNR at 105 C, -6 dBFS |
|---|---|---|---|
| 0.25 pF (one unit) | 32.2 uV | 36.1 uV | 79.8 dB |
| 0.5 pF | 22.8 uV | 25.5 uV | 82.8 dB |
| 1.0 pF | 16.1 uV | 18.1 uV | 85.8 dB |
| 2.0 pF | 11.4 uV | 12.8 uV | 88.8 dB |

kT/C noise alone would reach the row's 70.5 uV at Cs = 66 fF (105 C). Holding it to a quarter of the row's noise power (35 uV) needs Cs of at least 0.26 pF. Cs = 1 pF keeps it at 18.1 uV (6.6% of the row's noise power at 105 C), so the OTA noise, which CDS also doubles, and the quantization noise keep most of the budget. Irisum architecture estimates 25 uV in band with the OTA noise, an 83 dB thermal SNR.

The model's noise comes from .noise, because ngspice's devices are silent in transient, so it is an estimate and not a simulated sample of the circuit. At tt in the CI run of commit e5211f7, the int1_noise deck of the model_sndr bench gives 93.8 uV a side for the charge that S holds when its switch opens (Cs and Ch, referred to Cs), and 276 uV at OTA1's differential output in its integrating-phase network, which is 169 uV at G. Each sample of OTA1's noise at G leaves a lasting step of 1.74 times itself in x1, referred to the input, in each phase (the CDS phase-table model), so the model adds 436 uV rms a sample at the input, 38.6 uV in band, of which OTA1 gives 91% of the power. The thermal SNR is then 79.2 dB at tt, 4 dB below the 83 dB of Irisum architecture (First integrator), whose 25 uV assumed less OTA noise than this .noise run gives. Which of OTA1's devices dominate was not separated.

The 10 kohm source and the input switch (about 10 kohm at ss_cold) charge Cs with a time constant of about 20 ns, so the sample settles to 0.1% in about 140 ns of the 820 ns phase.

### Integrating capacitor from the loop coefficient

Ci = Cs / a1 = 1 pF / 0.25 = 4 pF, 16 units. Cs and Ci are whole numbers of one unit, placed in a common-centroid array, so a1 depends on unit matching alone.

### OTA1 tail current from slewing

In phase 2 each side of the integrator forms a network around G. Ch runs from G to S, Cs from S to the DAC reference, Ci from S to OUT, and G, S and OUT carry C_G, C_S and C_L to ground. The capacitance seen from G is the OTA output current divided by the rate of change at G, which charge balance on the three nodes gives. For the plain integrator it reduces to the reference's C_L,eff = (C1 C2 + C_L C1 + C_L C2) / C2.

| Parasitics | C_G | C_S | C_L | C_L,eff from G | Feedback factor beta |
|---|---|---|---|---|---|
| Irisum architecture | 0.3 pF | 0.2 pF | 0.1 pF | 1.90 pF | 0.61 |
| Drawn core, estimate | 0.12 pF | 0.12 pF | 0.4 pF | 1.89 pF | 0.71 |

For the drawn core, C_G is the 62 fF that the extraction reads on G plus 57 fF of gate capacitance of one 30/0.5 um input device at 3 uA (a single-device operating point in ngspice with the kit's models). C_S is the 114 fF that the extraction reads on S. C_L is the 0.2 pF sense capacitor of the common-mode feedback and about 0.2 pF of Ci's bottom plate and wiring, a rough figure. C_L,eff moves by 0.28 pF for each 0.2 pF of C_L.

The largest step is VIN = -0.8 FS against D = 1. On side P the Cs plate moves from 0.5 V to VREFP, 0.9 V. Before the OTA responds, charge sharing puts 0.56 V of it on S and 0.52 V on G. A weak-inversion pair steers 90% of its tail at about 100 mV differential, 50 mV a side, so the OTA slews. The pair then steers the whole tail to one side of the folded cascode, and each output carries half the tail:

    SR = (Itail / 2) / C_L,eff

| Tail | Case | SR | Slewing, 0.52 V to 50 mV | Left of 820 ns |
|---|---|---|---|---|
| 6 uA x 0.77 = 4.6 uA | ss_cold, bias from the startup bench | 1.22 V/us | 388 ns | 432 ns |
| 6 uA x 0.8 = 4.8 uA | ss_cold, as Irisum architecture assumes | 1.27 V/us | 373 ns | 447 ns |
| 6 uA | tt, 862 ns phase | 1.58 V/us | 298 ns | 564 ns |

A 6 uA tail spends a little under half the phase slewing at ss_cold. Irisum architecture gives 1.6 V/us at typical and about 450 ns of slewing at ss_cold, because it slews the whole 0.55 V step at S. Design review findings (R2) puts a 4 uA tail at 0.20% error at ss_cold. In the circuit the tail is 12 copies of the 2/2 um mirror device that IB1 = 0.5 uA sets.

### OTA1 transconductance from linear settling

After slewing, the error at G decays as exp(-t / tau) with

    tau = C_L,eff / gm = C_out / (beta gm)

where C_out is the load at the OTA output (1.34 pF for the drawn core) and beta the feedback factor, which Ch in series lowers. A 0.1% charge-transfer error needs ln(1000) = 6.9 tau in the time left after slewing, so at ss_cold

    gm >= 6.9 x 1.89 pF / 432 ns = 30 uS

The input pair is two 30/0.5 um NMOS devices in weak inversion. At 3 uA each a single-device operating point gives 71 uS at tt, and 65 uS at 2.4 uA in ss at -20 C (63 uS at the 2.31 uA that the startup bench's bias gives). That sets tau to 30 ns at ss_cold, so the time left holds 14 tau, about twice what 0.1% needs. On the extracted OTA1, the ota1_loop bench reads a loop unity-gain frequency of 4.55 MHz at tt, which is tau = 35 ns with that bench's heavier 0.3 pF at G and 0.2 pF at S.

Irisum architecture gives tau = 40 ns (gm 70 uS, beta 0.6) and 7 tau = 280 ns of 370 ns left. It divides C_L,eff, which already holds the feedback factor, by beta a second time, so its tau is 1/beta too long. Its figure is the safer one, and both leave the 0.1% row met.

The single-pole model predicts an error below 1e-7 at ss_cold. The cte bench measures 0.0055% at ss_cold, 0.0021% at tt and 0.0008% at ff_hot (sign-off run, extracted layout), 18 times inside the 0.1% row and far above the single-pole figure. The residue therefore comes from effects outside this model, which the reference lists under charge transfer error (internal poles and doublets of the amplifier, parasitic capacitors, channel charge and clock feedthrough of the switches). Which of them dominates has not been separated.

### Leakage droop

Leakage into the integrating node charges Ci once a cycle:

    dV = I0 / (fclk Ci)     at the output
    dV / a1 = I0 / (fclk Cs)     referred to the input

I0 is taken as 1 pA at 25 C, doubling every 10 C. This is the reference's example value, not a measured leakage of these switches.

| Temperature | I0 | Droop at the output per cycle | Referred to the input | Differential part at 10% |
|---|---|---|---|---|
| -20 C | 0.044 pA | 0.02 uV | 0.09 uV | 0.01 uV |
| 0 C | 0.18 pA | 0.09 uV | 0.35 uV | 0.03 uV |
| 25 C | 1 pA | 0.49 uV | 1.95 uV | 0.20 uV |
| 50 C | 5.7 pA | 2.8 uV | 11 uV | 1.1 uV |
| 75 C | 32 pA | 16 uV | 63 uV | 6.3 uV |
| 105 C | 256 pA | 125 uV | 500 uV | 50 uV |

The offset row (0.5 mV at 3 sigma) is held at tt, where the droop is 2.2 uV referred to the input. At 105 C the droop reaches 0.5 mV referred to the input, but both sides leak alike, so only the mismatch between their leakage appears differentially. At the 10% that Irisum architecture assumes, that is 50 uV, a tenth of the offset row and 0.005% FS. G's common mode is restored every cycle when Ci's left plate returns to G from S (Irisum architecture, First integrator). The g_drift bench held G's common mode between -1.9 and +3.9 mV of VCM over 6000 cycles at ff_hot (schematic, before the core was drawn).

### Offset

CDS leaves the OTA offset divided by its gain. The ota1_loop bench reads a DC loop gain of 79.1 dB at tt on the extracted OTA1, so a 10 mV OTA offset would leave about 1 uV. What remains is the charge of the switches at S and G and their coupling to the phase lines. The offset bench reads -0.23 to +0.34 mV at 3 sigma about the mean of 30 mismatch samples at tt (sign-off run, extracted layout), inside the 0.5 mV row. Irisum architecture expected under 0.1 mV from switches of 0.5 x 0.15 um. The switches are low-threshold transmission gates of 1/0.15 um NMOS and 2/0.35 um PMOS instead, because standard-threshold gates near 0.9 V are hundreds of kohm at ss_cold (Design failures, Transmission gates near VCM at ss_cold), and on the drawn core the coupling of S, G and L to the phase lines moved the offset until side N was drawn as the mirror image of side P (Design failures, Offset from clock lines that the two sides saw differently).

### Summary

| Quantity | Equation | Irisum architecture | Recomputed (calculation) | Circuit | Measured (bench, netlist) |
|---|---|---|---|---|---|
| Cs | vn^2 = 8kT / (Cs OSR) | 1 pF | at least 0.26 pF | 4 units, 1.00 pF | |
| In-band kT/C noise | same | 16 uV | 16.1 uV at 27 C, 18.1 uV at 105 C | | 11.7 uV in band from S's charge at tt, 38.6 uV with OTA1 (model_sndr, .noise estimate) |
| Ci | Cs / a1 | 4 pF | 4 pF | 16 units, 4.01 pF | gain 0.2499 (cte, extracted) |
| Ch | | 1.5 pF | | 6 units, 1.50 pF | |
| C_L,eff from G | charge balance | about 1.9 pF | 1.90 pF, 1.89 pF drawn | | |
| Step at G | charge sharing | about 0.55 V at S | 0.56 V at S, 0.52 V at G | | |
| Tail | SR = (Itail / 2) / C_L,eff | 6 uA | 388 ns of slewing at ss_cold | 6 uA at tt | IB1 0.385 uA at ss_cold (startup) |
| gm | gm >= 6.9 C_L,eff / t_left | about 70 uS | at least 30 uS | 71 uS at tt, 63 uS at ss_cold (device operating point) | loop unity gain 4.55 MHz at tt (ota1_loop, extracted) |
| Settling time constant | C_L,eff / gm | about 40 ns | 30 ns at ss_cold | | 35 ns at tt (ota1_loop) |
| Charge-transfer error | exp(-t_left / tau) | under 0.1% | below 1e-7 | | 0.0055% at ss_cold (cte, extracted) |
| Droop at 105 C | I0 / (fclk Ci) | 0.13 mV out, 0.5 mV in | 0.125 mV out, 0.5 mV in, 50 uV differential | | |
| Offset | Vos / A and switch charge | under 0.1 mV | 1 uV from Vos / A | | -0.23 to +0.34 mV, 3 sigma (offset, extracted) |

## Power budget

Irisum architecture gives each block a share of the supply current at tt. The shares add up to 18.1 uA, 32.6 uW at 1.8 V, against the specification's budget of about 30 uW and its 60 uW row. Each block's current below was measured at tt with `signoff sim signoff/irisum.toml BENCH --corner tt` on commit de41512. The whole-circuit figures come from the dc bench at tt in the sign-off run of commit d1c1904, on the extracted first integrator. The schematics and benches are the same in both commits.

| Block | Supply | Budget | Measured at tt | Power at 1.8 V | Bench and netlist |
|---|---|---|---|---|---|
| irisum_bias | VDDA | 1.5 uA | 1.37 uA | 2.5 uW | startup (idd_ua), schematic. Includes IB1 (0.50 uA) and IB2 (0.25 uA), which it sends to the OTAs |
| irisum_ota1 | VDDA | 12.0 uA | 12.50 uA | 22.5 uW | ota1_loop (idd_ua), extracted layout, with a 0.5 uA reference in place of IB1 |
| irisum_ota2 | VDDA | 3.0 uA | 3.25 uA | 5.9 uW | ota2_loop (idd_ua), schematic, with a 0.25 uA reference in place of IB2 |
| irisum_comp | VDDA | 0.1 uA | 0.108 uA | 0.19 uW | comp (iavg_ua), schematic, outputs loaded with 80 fF |
| irisum_clkgen | VDDA | 1.0 uA | 1.34 uA | 2.4 uW | clkgen (idda_ua_45 and idda_ua_55 both 1.343 uA), schematic, each phase loaded with 150 fF |
| Blocks on VDDA, sum | VDDA | 17.6 uA | 18.57 uA | 33.4 uW | sum of the rows above |
| Whole circuit | VDDA | | 18.2 uA | 32.8 uW | dc, sign-off run, extracted first integrator |
| irisum_wake | VDDD | 0.5 uA | 0.07 uA | 0.13 uW | dc, sign-off run |
| Total | | 18.1 uA | 18.3 uA | 33.0 uW | dc, row active_power at -0.5 FS, computed from unrounded currents |

The circuit draws 33.0 uW at tt, 10% above the budget of about 30 uW and 27 uW inside the 60 uW row.

The bias row counts IB1 and IB2 once. The OTA benches feed their reference current from an ideal source outside the supply, so the OTA rows hold only each OTA's own branches. Each OTA draws 0.5 uA (OTA1) or 0.25 uA (OTA2) more than its budget, which is the current of its cascoded PMOS bias branch. The budgets count only the two top current sources, 6 uA each in OTA1 and 1.5 uA each in OTA2.

The clock generator's own share is 0.22 uA. The other 1.12 uA charges the bench's load of eight 150 fF phases and a 20 fF comparator clock once a period, as the bench computes (idda_load_ua). This over-budget figure is still open (Design failures, Clock generator). In the whole circuit each phase drives its switch gates, the extracted wiring of the first integrator and a 20 fF wire estimate instead of 150 fF. The block rows add up to 0.37 uA (2%) more than the whole circuit draws. If every other block draws in the whole circuit what it draws on its bench, that difference puts the phase loads near 100 fF each. No bench measures the phase loads on their own, and the DOUT driver and the comparator's activity in the loop are measured only in the whole circuit.

The wake-up logic draws 0.07 uA from VDDD while converting, a seventh of its budget.

The reference pins carry switched charge apart from the supplies, 0.35 uA each at tt and -0.5 FS (dc bench, CI run of commit 2ed23c4). A calculation of the main capacitors gives 0.22 uA, and the rest was not broken down. At -0.5 FS a quarter of the bits are ones, and VREFP then charges the P-side Cs from 0.65 to 1.4 V, otherwise the N-side Cs from 1.15 to 1.4 V, while the second integrator's 125 fF DAC capacitor moves 0.5 V every cycle. That is 0.44 pC a cycle, 0.22 uA at 512 kHz, before the bottom-plate parasitics and the extracted wiring. Irisum architecture allowed about 1 uA. The currents of VCM and of the input pins are not measured by any bench.

## Results

The table gives every row of the specification with its worst corner, and the third-order rows follow under Loop orders. The figures come from the clean-clone CI run of commit 63d4053 (`bash .ci/run`, which runs `signoff run` on both configurations). Transistor figures are simulations of the whole circuit or a block with the first integrator and OTA1 from their extracted layout and every other block from its schematic, with the wake-up logic in Icarus in the dc, order3 and sleep benches. Model figures come from the real-number model with parameters from block decks at the same corner, and its noise is an estimate from .noise, because ngspice's devices are silent in transient.

| Row of the specification | Limit | Worst (corner) | Other corners | From |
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

"Transistors" means the whole circuit or a block with the first integrator and OTA1 from their extracted layout and the other blocks from their schematics.

![Bitstream spectrum of the model at tt](model_spectrum.png)

The spectrum above is the model's bitstream at tt with the -6 dBFS 500 Hz tone, 131072 cycles, from the model_sndr run of the same commit. The in-band floor sits near -110 dBFS a bin, and the noise rises at 40 dB a decade above the band.

![Bitstream mean error against DC input](dc_transfer.png)

The 256-cycle mean error of the model with the typical parameters (without noise, as model_dc runs it) moves by whole counts of 0.78% FS across the input range and stays within -0.4 to +1.1% FS. The ideal loop, counted over the same window, moves the same way. The markers are the transistor runs of the dc rows on the extracted first integrator.

![Wake-up sequence](wake_sequence.png)

The wake-up sequence above is case a of the wake bench at tt (ENABLE rising after power-up). The bias mirror gate settles within 1.5 us, the phases start after edge 5, int_rst falls at edge 7 and READY rises at edge 8, 15.58 us after ENABLE.

![Drawn first integrator](irisum_int1_layout.png)

The drawn first integrator is 192.4 x 223.6 um, with OTA1 below the capacitor array and the switch column along its right edge. It passes DRC and LVS in `signoff/irisum_int1.toml`.

## Decimated words

The sinc-squared decimator by 128 (`rtl/irisum_sinc2.sv`) turns the bitstream into 16-bit words at 4 kHz. A word spans -16384 to +16384, so the mean of the bits it covers times 16384, and a DOUT stuck high reads +16384. VALID strobes for one CLK cycle with each new word. The first word after RESET covers only 128 bits, and every later word covers 255 with the weights 1, 2, ..., 128, ..., 2, 1.

| Figure | Bitstream | Words | Source |
|---|---|---|---|
| SNDR, -6 dBFS 500 Hz, 2 kHz band, tt | 79.4 dB | 70.2 dB | model_sndr bitstream of the CI run of commit 63d4053 at tt, words from `scripts/irisum_sinc2.py sndr` |
| SNDR, the same at ss_cold | 80.0 dB | 69.9 dB | the same at ss_cold |
| SNDR, the same at ff_hot | 78.4 dB | 70.0 dB | the same at ff_hot |
| SNDR, ideal loop | 85.4 dB | 70.1 dB | model with ideal parameters |
| Droop at 500 Hz | | 0.45 dB | calculation of the filter's response |
| Droop at 2 kHz | | 7.84 dB | calculation of the filter's response |

The words lose 8 to 10 dB against the bitstream, because a sinc-squared filter after a second-order loop lets the shaped quantization noise alias into the band. They serve telemetry readings as they are. For the full 74 dB, take the bitstream into a sharper filter in the processor. The decimator was routed by the kit's OpenROAD flow at the slow and fast corners with a 5% derate (no violation, 48.10 ns setup and 0.238 ns hold slack, `make flow-sinc2` in the same CI run).
