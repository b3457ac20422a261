# Hot pass run at room temperature

Figures in this note come from design runs of single benches with `signoff sim`, on the schematic.

The cell noise bench runs its power-up twice, at the corner's temperature and at 85 C. Setting `option temp=85` ahead of the `reset` that clears the first pass's threshold offsets left every analysis at 25 C, because `reset` restores the deck's own temperature. The log's "Doing analysis at TEMP" lines showed it. The option is now set after every reset of the hot pass, both before its transient and before its noise analysis.
