Finger nets without names after extraction
==========================================

The headroom bench probes each finger's mid node by its schematic name (xcore.xtop0_0.mid), which signoff maps
to the extracted net. On the first drawn core only the seven middle fingers' mid nodes kept their names. The
eight fingers of a top unit are interchangeable, so the layout-to-schematic match resolves them arbitrarily and
their mid nodes came out as Magic's own names (net_40_44_5_4), and every probe of a top finger failed.

The layout script now labels each finger's mid node with its schematic name on Metal1 in the top cell. A top
unit holds one finger in every row, so its fingers are numbered by row. The labels name the nets without adding
ports, and lvs still matches.

The deck's probes are also written out one by one. Built in a loop from variables (``v(xcore.x{$unit}_{$place}.mid)``)
they missed the mapping, which signoff applies to the deck's text before the run.
