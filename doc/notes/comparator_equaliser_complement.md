# Comparator equaliser complement

The input equaliser had an hv PMOS (MEQ2) beside the NMOS MEQ1, meant to
cancel MEQ1's channel charge when eq falls at 3T/4. Its source and drain sit
at the input level (1.06 to 1.11 V at tt) with its bulk on vdda, so it never
reaches threshold there. In a tt run of the bench deck with the device
currents saved, MEQ2 carried 20 pA or less 1 ns before the end of every
window, and conducted (up to 8 uA) only at the start of the window after a
20 uA decision, when inp stood at 1.6 V. It therefore held no channel charge
when it turned off and cancelled nothing.

MEQ2 was removed and eq_n is no longer used inside the comparator. The
revised comparator without MEQ2 reads a memory of 0.34 nA at tt, 1.11 nA at
ss_cold and 0.03 nA at ff_hot, against 0.35, 1.13 and 0.03 nA for the
previous comparator with MEQ2 in the same bench. No run with MEQ2 alone
removed was made.

The figures come from ngspice runs of the comparator bench deck on the
schematic (the tt run with MEQ2's current saved was a copy of that deck run
by hand), on 2026-12-23.
