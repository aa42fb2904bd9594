pSD gaps between core fingers
=============================

The first drawing of the core left each finger with the pSD of its own PCells, which ends 0.18 um past the
diffusion, so neighbouring fingers' pSD stood 0.08 um apart. That is under the 0.31 um pSD space (pSD.b), and the
kit's DRC deck reported 80 errors. Each array row now has one pSD rectangle over its fingers on either side of
the centre tap column, which keeps 0.19 um from the tap's N+ diffusion.
