* otter-fuse bench clock: 50 MHz on clk as digital events, for the co-simulated sequencer views
* In every co-simulated view clk goes straight into Icarus and no analog device loads it, so the
* clock is a d_source: it rises at 10.05 ns and every 20 ns after it, for half of each period,
* where the analog pulse that these benches held before (0 to VDD from 10 ns, 100 ps edges)
* crossed half of VDD. That pulse cost two breakpoints an edge, each of which cut the step to a
* tenth of the 100 ps to the next, and its crossing reached the sequencer only at the next time
* point, up to 50 ps late and by another amount at each edge. The decks that simulate the
* sequencer's kit cells (the supply and gates benches) keep an analog clock of their own.
* The vectors are benches/clock_50mhz.txt (12 us, written by python3 -m otter_fuse.clock),
* linked into the run folder, where d_source opens them at the first analysis and the posts read
* the edges.
aclock_source [clock_source] bench_clock
.model bench_clock d_source(input_file="clock.txt")

* STEP ONTO EACH EDGE
* Icarus cannot go back in time. A clock edge handed to it on a step that ngspice then rejects
* leaves it ahead of ngspice ("time reversal" in the log), which the d_source alone did in the
* access, array_read and array_program benches. So each edge is a stop of the analog solver, a
* dac_bridge whose ramps start on the edges and, taking half a period, end on the next ones, and
* clk reaches the sequencer 1 ps after it through a d_buffer: the step onto the edge may be
* rejected while Icarus has not moved, and the 1 ps step after it, over which nothing analog
* moves, is not.
aclock_delay clock_source clk clock_delay
.model clock_delay d_buffer(rise_delay=1p fall_delay=1p)
aclock_stop [clock_source] [clock_stop] clock_stop
.model clock_stop dac_bridge(out_low=0 out_high=1 t_rise=10n t_fall=10n)
rclock_stop clock_stop 0 1meg

* CLOCK LINK
* Include this file ahead of the deck's own .control section, whose commands run after these. A
* missing file stops ngspice, since d_source cannot open it.
.control
shell ln -sfn "$ROOT/benches/clock_50mhz.txt" clock.txt
.endc
