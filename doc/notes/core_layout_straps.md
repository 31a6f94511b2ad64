# Core layout straps missed the device stripes

The first layout script (commit f27d699) computed every strap and via from the point it asked for each device, taken as the device's centre. The kit's generator places the lower-left corner of the device's fixed bounding box at the box instead, so each instance sat half its own size up and to the right of where the wiring expected it. The instance transforms in the .mag show it: pair_p, asked for at (-8, 0) um, had its centre at (-5.51, -0.27) um. The straps missed the stripes, and `signoff extract signoff/ilo_core.toml ilo_core` stopped with "the ports vdd and vss are shorted (that net is the substrate's)", and the same for every other port.

Fix: after each `magic::gencell` the script reads the instance's extent (`select cell`, `box values`) and moves the instance by the difference, so its centre lands on the requested point. The wiring then follows the generator's own geometry, as read from the .mag files of the devices we use:

- finger pitch 0.48 um at L = 0.15 um, L + 0.29 um for longer channels
- source and drain metal1 stripes over the full W, gate contact rows 0.16 to 0.39 um beyond the stripe ends
- rows of an m > 1 device at 2 (W/2 + 0.44 um) + 0.21 um
- guard ring centre line 0.57 um (thin oxide) or 0.67 um (thick oxide) from the outer stripe, and 0.785 or 0.965 um above the stripe ends

With this, `signoff run signoff/ilo_core.toml --only drc,lvs,pex` at commit 9893022 matched 11 devices and 8 ports on the extracted layout.

## Via2 enclosure

The first clean LVS came with 146 KLayout via2.5 and 584 Magic via2.4a errors. Each strap was 0.32 um tall, which leaves 0.06 um of metal2 above and below a 0.2 um via2 cut, while the kit's deck asks for 0.085 um on two adjacent sides. Every via2 now has its own metal2 pad that reaches 0.1 um beyond the cut on the left, right and top. A pad grown on both sides came 0.11 um from the next vss strap on the same trunk (met2.2 on switch_n, whose gate is at vss), so the pad grows upwards only.
