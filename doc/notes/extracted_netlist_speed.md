# Run time of the extracted core

Magic extracts every finger and unit of the drawn core as a device of its own: 631 transistors against 11 instances in the schematic. The first macro runs on the extraction were far too slow for CI. At tt the 25 ns pulse bench took 297 s of CPU against about 26 s on the schematic, and the .ac sweep of tune did not finish in its 10 minutes.

Fix: layout/reduce_extracted.py merges the devices that share model, terminals and size into one instance with mult and m set to their count, and keeps every parasitic capacitor. The kit scales mismatch by 1/sqrt(w l mult), so a merged instance draws the group's mismatch. The merged diffusion areas are the group's mean, so m restores their sum. The macro's configuration takes this netlist through the `extracted` key, and the core's own configuration does the same. The full extraction still goes through LVS.

The same pulse run, on the drawn core and bank of commits 9893022 and da15684, then took 37 s of CPU and read the same width to five digits (0.056527 against 0.056526 T, extracted core, before the slimmer's driver was widened). The core leaves 11 merged devices and the bank 69.

Timings were taken on a loaded machine (`signoff sim signoff/fennel_lock.toml pulse --corner tt`, user time), so only their ratio carries.
