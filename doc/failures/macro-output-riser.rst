Output riser beside the low cells' drain line
=============================================

The first macro failed M3.b twice. The channel raised outp and outn from Metal2 to Metal3 at the right end of the
low cells' buses, and there each riser's Metal3 stood 0.05 um from the low cells' Metal3 line that drops from
the 500 nA cell to its switch. The buses now run on past every Metal3 line of the low cells that crosses them,
found in the low cells' layout, and rise 0.6 um beyond the last one.
