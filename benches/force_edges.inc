* Irisum time points forced after each CLK edge

* The whole-circuit decks set tforce0 to their first CLK edge and tclk to
* its period. A corner every 0.1 ns through the 2 ns after each rising edge
* keeps any solver step from spanning a kit flip-flop's transition in the
* wake bench, which let one flop's new output reach another's D on the same
* edge. In the decks that run the logic in Icarus it keeps the steps after
* the edge shorter than d_cosim's margin of a third of its 1 ns delay, so a
* rejected step never asks Icarus to go back in time. The falling edge clocks
* only the clock generator's flop and gets coarser corners. Corners 20, 5 and
* 1 ns ahead of each edge step the time step down from the 100 ns it reaches
* between edges: the jump from 89 ns to 0.2 ns at an edge flipped comparator
* 1's idle set-reset latch in simulation.
vforce force 0 pwl(0 0 {tforce0} 0 {tforce0 + 0.2n} 0 {tforce0 + 0.3n} 0 {tforce0 + 0.4n} 0
+ {tforce0 + 0.5n} 0 {tforce0 + 0.6n} 0 {tforce0 + 0.7n} 0 {tforce0 + 0.8n} 0 {tforce0 + 0.9n} 0
+ {tforce0 + 1.0n} 0 {tforce0 + 1.1n} 0 {tforce0 + 1.2n} 0 {tforce0 + 1.3n} 0 {tforce0 + 1.4n} 0
+ {tforce0 + 1.5n} 0 {tforce0 + 1.6n} 0 {tforce0 + 1.7n} 0 {tforce0 + 1.8n} 0 {tforce0 + 1.9n} 0
+ {tforce0 + 2.0n} 0 {tforce0 + 2.2n} 0 {tforce0 + 2.4n} 0 {tforce0 + 2.7n} 0 {tforce0 + 3.0n} 0
+ {tforce0 + 3.5n} 0 {tforce0 + 4.0n} 0 {tforce0 + 5.0n} 0 {tforce0 + 6.0n} 0
+ {tforce0 + tclk/2 - 20n} 0 {tforce0 + tclk/2 - 5n} 0 {tforce0 + tclk/2 - 1n} 0
+ {tforce0 + tclk/2} 0 {tforce0 + tclk/2 + 0.3n} 0 {tforce0 + tclk/2 + 0.6n} 0
+ {tforce0 + tclk/2 + 0.9n} 0 {tforce0 + tclk/2 + 1.2n} 0 {tforce0 + tclk/2 + 1.5n} 0
+ {tforce0 + tclk/2 + 2.0n} 0 {tforce0 + tclk/2 + 2.5n} 0 {tforce0 + tclk/2 + 3.0n} 0
+ {tforce0 + tclk/2 + 4.0n} 0 {tforce0 + tclk/2 + 6.0n} 0 {tforce0 + tclk - 20n} 0
+ {tforce0 + tclk - 5n} 0 {tforce0 + tclk - 1n} 0 {tforce0 + tclk} 0) r={tforce0}
