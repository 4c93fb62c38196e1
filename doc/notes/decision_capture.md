# Decision capture

The second stage captured the comparator's output in five flops at T/4: bs
and the up and down controls of DAC1 and DAC2 (yosys finds five flops in
cmp's fan-out of that logic). A decision that reaches the capture edge late
can then be read differently by each flop, so up and down can be set
together, a DAC cell can lose both its data and dump paths for half a
period, or bs can differ from the feedback applied. No bench showed it,
because every decision in the benches settled well before the edge.

The logic now has one decision flop, on the undelayed falling edge at T/4,
and bs is its output. The pulse kind of each group (none, up, down or data)
is registered at the same edge, and the six rail selects are decoded from
the kind and the decision, so they move only at T/4. The window flop rises
at T/4 and falls at 3T/4, and reaches the rail gates through a kit delay
cell (sg13g2_dlygate4sd3_1, 0.46 ns typical, 0.71 ns in the slow library).
Each rail is an AND of the delayed window with its select, and the dump
rail an o21ai of the two selects and the window, so every rail rises from
zero on the window's edge whatever the previous decision was. The rail
gates and the delay cell are kit cells in the logic (rtl/okesigma_rails.sv)
and are simulated as the same kit cells in the core
(spice/okesigma_rails.spice), because a zero-delay gate in d_cosim would
hide the race between the window and the decision.

With a gate that opens on the same edge as the decision, the kit cells at
the slow corner start a pulse after a change of decision later than one
after no change. The skew bench now drives the control path from the
clock: a kit flop for the decision, another for the window, a kit gate for
the select logic, the rail gates, level shifters, drivers and the DAC1
switches into int1. Over the sixteen pulses of its pattern, a pulse after a
change carries 0.004 ns (tt), 0.009 ns (ss_cold) and 0.007 ns (ff_hot) more
charge than one after no change, and 0.010 to 0.015 ns with 3.6 V and
1.08 V logic (signoff sim of the skew bench, schematic, 2026-12-23).

The strobe is also held low while int2 is in reset, because those decisions
are never read and a latch that starts from an exactly balanced input
resolves late. rst_n is released through two flops on the rising edge, which
delays the start of the sequence by up to one period, depending on where in
the clock period rst_n rises. With the modulator bench's release the first
period starts on the same edge as before, and cal_done still rises 137.96
periods after rst_n (signoff sim of the modulator bench at tt, 2026-12-23).

In that run the whole circuit took 969 Newton iterations a period against
the row's 990, up from 868 to 907, because the window toggled in every
period and the delay cell's slow internal edges and the nine rail gates
switched with it. The window now opens only in periods that pulse a DAC.
