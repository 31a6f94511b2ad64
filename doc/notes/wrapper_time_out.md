# Wall-clock limit in the simulation wrapper

fennel/spicerun.py gave every ngspice run a 30-minute wall-clock limit. On a machine shared with other long runs, a 400 ns locked transient of the extracted core took longer than that, and the run was stopped as a failure. Three re-lock runs were stopped this way, and the re-lock and off-code runs still going were then ended by hand, because they had no way to finish within the limit while the CI run loaded the machine. In the CI run of commit 11d6212 the detune bench at ff_hot ("ngspice ran past 30 minutes" on detune_above), so detune_above and detune_below were not measured there.

Fix: ngspice runs get no wall-clock limit by default (commit 5aa2b70). Under signoff each bench's own minutes bound the whole command, and a run by hand is bounded by what it is asked to simulate.

Load was not the whole story. A re-lock run that was started again alone still stopped advancing at 76.6 ns, because two breakpoints lay 20 fs apart (`doc/notes/breakpoint_stall.md`). The runs stopped by the limit here were not kept, so which of them had stalled that way is not known.
