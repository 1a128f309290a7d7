# Crossed corners

The sign-off corners hold process, supply, temperature and passives together (tt at 1.8 V and 27 C, ss_cold at 1.62 V and -20 C with high R and C, ff_hot at 1.98 V and 105 C with low R and C). Each block's shortest bench was also run once at the crossings that the specification's ranges allow, to find a block that works only because its corner's parameters move together. The corners are set in `crossings/irisum_crossings.toml`, outside `signoff/`, so CI does not run them. `make crossings` runs every bench at every crossing (about an hour on two cores) and writes `build/crossings.log`.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rclow | ss | 1.62 V | -20 C | low |
| ff_hot_lowsupply | ff | 1.62 V | 105 C | low |
| ff_hot_rchigh | ff | 1.98 V | 105 C | high |
| sf_cold | sf | 1.62 V | -20 C | typical |
| sf_hot | sf | 1.98 V | 105 C | typical |
| fs_cold | fs | 1.62 V | -20 C | typical |
| fs_hot | fs | 1.98 V | 105 C | typical |

## Results

Every figure below comes from one `make crossings` run of the benches of the same name, with irisum_int1 and irisum_ota1 simulated from their extracted layout (the first drawn core, before its G wiring was shortened) and every other block from its schematic. No row was missed and no block stopped working at any crossing.

| Bench, figure | Limit | ss_cold_rclow | ff_hot_lowsupply | ff_hot_rchigh | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| startup, settle_us | at most 6 | 1.51 | 0.61 | 0.79 | 1.37 | 0.73 | 1.11 | 0.70 |
| startup, iref_ua | at least 0.1 | 0.519 | 0.673 | 0.514 | 0.425 | 0.606 | 0.427 | 0.607 |
| ota1_loop, dm_pm_deg (extracted) | at least 60 | 79.8 | 85.0 | 86.5 | 83.5 | 86.3 | 82.9 | 85.9 |
| ota1_loop, cm_pm_deg (extracted) | at least 45 | 113.6 | 96.2 | 96.2 | 107.9 | 96.3 | 107.6 | 96.1 |
| ota1_loop, dc_gain_db (extracted) | | 77.2 | 73.9 | 79.2 | 79.6 | 77.3 | 79.5 | 77.2 |
| ota2_loop, dm_pm_deg | at least 60 | 84.4 | 83.8 | 85.1 | 84.8 | 84.1 | 84.9 | 84.4 |
| ota2_loop, cm_pm_deg | at least 45 | 85.2 | 84.5 | 85.8 | 86.1 | 85.0 | 85.7 | 84.8 |
| ota2_loop, dc_gain_db | | 74.3 | 71.1 | 76.6 | 77.1 | 74.2 | 77.0 | 74.1 |
| comp, resolve_ns | within 50 | 1.35 | 0.84 | 0.70 | 1.05 | 0.72 | 1.09 | 0.86 |
| comp, decisions_wrong | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| clkgen, non-overlap (ns, least of both) | 5 to 50 | 28.0 | 18.6 | 12.2 | 26.8 | 14.6 | 20.2 | 12.9 |
| clkgen, early-phase lead (ns, least) | at least 2 | 9.52 | 6.56 | 4.15 | 9.16 | 5.07 | 6.94 | 4.57 |
| clkgen, P1 after EN falls (mV) | | 0.17 | 0.13 | 0.08 | 0.04 | 0.09 | 0.08 | 0.21 |
| cte, error_pct (extracted) | at most 0.1 | 0.00073 | 0.00033 | 0.0020 | 0.0027 | 0.0010 | 0.0012 | 0.00080 |
| cte, gain (extracted) | | 0.2498 | 0.2497 | 0.2498 | 0.2498 | 0.2498 | 0.2498 | 0.2498 |
| sleep, idda_ua (extracted core) | at most 1 | 0.0073 | 0.0143 | 0.0195 | 0.0075 | 0.0136 | 0.0077 | 0.0151 |
| sleep, park_mv (extracted core) | at most 20 | 0.0042 | 0.0015 | 0.0010 | 0.0022 | 0.0013 | 0.0023 | 0.0010 |

The non-overlap and lead columns give the least of the four edges at 45% and 55% CLK duty. The sleep figures are the worst of the bench's three cases (CLK running from reset, and ENABLE falling in RUN with CLK then stopped high or low). The largest sleep current is at ff_hot_rchigh, fast and hot at 1.98 V, and it stays under the 200 nA stretch row too.

## Failures

The first pass of `make crossings` ran before the drawn core was simulated from its extraction, and two of its results were discarded:

- Every clkgen run failed, because its bench still expected the P1 pulse that now is held back when EN falls just after a CLK edge (the clock generator's EN flop is cleared by EN since the fix of the second review). The bench was corrected (see doc/failures.md, Clock generator) and the seven clkgen runs repeated.
- The cte, sleep and ota1_loop runs of that pass simulated irisum_int1 and irisum_ota1 from schematics whose estimated wire loads had already been removed for LVS, so they were repeated on the extraction. The sleep runs of that pass also printed the parked figure below the prefix check of signoff, and the sleep bench now lists it in `as_printed`.

No case of this table is kept as a row or listed in `signoff/pending`, because none failed.
