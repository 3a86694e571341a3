# drift bench: temperature inside one run

## Symptom
The first drift deck gave identical offsets at -40 C and 125 C, and signoff refused a plain deck that changed its own temperature.

## Cause
A deck's temperature belongs to its corner, so the bench has to be a command that builds its own deck on the sample's netlist. Inside that deck, `option temp` was given before `reset`, with the header's `.temp` card still in the netlist, and the temperature did not change. Which of the two undid it was not isolated.

## Fix
benches/drift.tcl drops the header's `.temp` line, and the deck sets `option temp` after each `reset`. The offsets then differ between -40 C and 125 C. Each phase also prints the bias line vbn and the width of the bias reference diode (xmref) after mismatch. The script fails if the width differs between phases, which shows that every phase runs the same sample. The diode is read rather than M3, because the bias block stays a schematic while the core is simulated from its extracted layout, whose devices carry other names.
