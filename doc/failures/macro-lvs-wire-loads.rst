Wire-load estimates in the macro's LVS netlist
==============================================

The macro's schematic is the analog top and the load, and the parents below it carried their estimated wire
loads as plain capacitors. signoff's LVS refuses a schematic with ideal elements, because no layout can draw
them, and a first probe with one such capacitor in a cell's schematic failed on it. The macro's wiring loads now
stand in one subcircuit of their own, spice/sherot_analog_wires.spice, placed by the analog top as xwires, and
the retiming's stay as cw_* lines. `make` builds the LVS netlist, build/lvs/sherot_macro.spice, from the
schematics without the cw_* and xwires lines, so that the benches keep the loads and LVS compares devices only.
