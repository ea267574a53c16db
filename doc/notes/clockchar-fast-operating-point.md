# Trim characterisation at fast: no operating point

The stepped clock-path deck of the bench script computes an operating point before its transient. At the fast corner, with the fine pass's first codes of the lane (bench clock errors I +8 ps, Q -8 ps), ngspice found none: "Transient op failed, timestep too small", with trouble at the Q pair's dcc output. The coarse pass at the same corner converged, so the failure depends on the code set held at time zero. The lane bench at fast stopped there.

The dcc's current-fed bias diodes and the static code inverters give the deck several DC solutions, which the known traps of the kit already warn about for large decks. The deck now falls back to a start from zero when the operating point fails: both supplies ramp over 100 ps and the transient runs with uic. The first measuring window still comes 16 periods after the start, and each code's delays must pass the same settling check (the two halves of its window within 0.05 ps), so a start that has not settled fails the bench rather than giving a figure. The widths deck at the chosen codes has the same fallback.
