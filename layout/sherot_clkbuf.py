import sys

from draw import ACTIV, METAL1, METAL1_LABEL, METAL2, METAL2_LABEL, NWELL, POLY, PSD, Drawing, Frame

# The ck path stands below the vdda rail and the ckb path above it, as mirror images, so that ck and ckb
# leave the right edge on wires of equal length. Each stage is an inverter with its gates joined across
# the gap between the nmos and pmos rows.
WIDTH = 7400
HEIGHT = 14400
MIDDLE = HEIGHT // 2
N_TOP = 2500
P_BOTTOM = 4000
BAR = N_TOP + 900
CLOCK = 300
FIRST_X = 1000
OUTPUT_X = 3020
TRIM_X = 6060

drawing = Drawing("sherot_clkbuf")
pcell, place, box, via, label = drawing.pcell, drawing.place, drawing.box, drawing.via, drawing.label
def pair(x, n_width, p_width, fingers):
    """nmos under pmos, finger k's diffusion strip at x + 150 + 510 k and gate at x + 405 + 510 k"""
    for kind, width, y in (("nmos", n_width, N_TOP - n_width), ("pmos", p_width, P_BOTTOM)):
        index = pcell(kind, w=f"{width * fingers / 1000:g}u", l="0.13u", ng=str(fingers))
        frame.place(index, x, y)
    strips = [x + 150 + 510 * k for k in range(fingers + 1)]
    gates = [x + 405 + 510 * k for k in range(fingers)]
    return strips, gates


def rails(strips, n_width, p_width):
    # sources on the even strips
    for strip in strips[::2]:
        frame.box(METAL1, strip - 80, 600, strip + 80, N_TOP - n_width)
        frame.box(METAL1, strip - 80, P_BOTTOM + p_width, strip + 80, MIDDLE)


def straps(strips):
    for strip in strips:
        frame.box(METAL1, strip - 80, N_TOP, strip + 80, P_BOTTOM)


def inverter(x, n_width, p_width, fingers, output_end):
    strips, gates = pair(x, n_width, p_width, fingers)
    rails(strips, n_width, p_width)
    straps(strips[1::2])
    for gate in gates:
        frame.box(POLY, gate - 65, N_TOP, gate + 65, P_BOTTOM)
    frame.box(POLY, x - 500, BAR - 150, gates[-1] + 65, BAR + 150)
    frame.via("GatPoly", "Metal1", x - 350, BAR)
    frame.box(METAL1, strips[1] - 80, BAR - 100, output_end, BAR + 100)


for frame in (Frame(drawing, HEIGHT), Frame(drawing, HEIGHT, flip=True)):
    # edge rail and substrate tie
    frame.box(METAL1, 0, 0, WIDTH, 600)
    frame.box(ACTIV, 200, 190, WIDTH - 200, 490)
    frame.box(PSD, 170, 160, WIDTH - 170, 520)
    for x in range(500, WIDTH - 300, 620):
        frame.via("Activ", "Metal1", x, 340)
    frame.via("Metal1", "Metal2", WIDTH - 300, 300)
    frame.box(NWELL, 0, P_BOTTOM - 310, WIDTH, MIDDLE)
    frame.box(PSD, 0, P_BOTTOM - 300, WIDTH, P_BOTTOM + 2300)

    if not frame.flip:
        # first inverter of the ck path
        inverter(FIRST_X, 750, 1500, 2, OUTPUT_X - 350)
        frame.box(METAL1, CLOCK - 145, BAR - 100, FIRST_X - 350, BAR + 100)
    else:
        # pass gate in its place on the ckb path, gates held on by the rails
        strips, gates = pair(FIRST_X, 1200, 2000, 1)
        straps(strips)
        frame.box(METAL1, CLOCK - 145, BAR - 100, strips[0] + 80, BAR + 100)
        frame.box(METAL1, strips[1] - 80, BAR - 100, OUTPUT_X - 350, BAR + 100)
        gate = gates[0]
        frame.box(POLY, gate - 65, N_TOP - 1550, gate + 65, N_TOP - 1200)
        frame.via("GatPoly", "Metal1", gate, N_TOP - 1550)
        frame.via("Metal1", "Metal2", gate, N_TOP - 1550)
        frame.box(METAL1, gate - 150, N_TOP - 1710, gate + 150, N_TOP - 1390)
        frame.box(METAL2, gate - 145, N_TOP - 1650, gate + 145, MIDDLE)
        frame.via("Metal1", "Metal2", gate, MIDDLE)
        frame.box(POLY, gate - 65, P_BOTTOM + 2000, gate + 65, P_BOTTOM + 2350)
        frame.via("GatPoly", "Metal1", gate, P_BOTTOM + 2350)
        frame.box(METAL1, 800 - 145, P_BOTTOM + 2250, gate + 130, P_BOTTOM + 2450)
        frame.via("Metal1", "Metal2", 800, P_BOTTOM + 2350)
        frame.via("Metal1", "Metal2", 800, 300)
        frame.box(METAL2, 800 - 145, 200, 800 + 145, P_BOTTOM + 2450)
    frame.via("Metal1", "Metal2", CLOCK, BAR)

    # output stage
    inverter(OUTPUT_X, 1000, 2000, 4, WIDTH)

    # weak trim device, its gate on the other output
    strips, gates = pair(TRIM_X, 500, 1000, 1)
    rails(strips, 500, 1000)
    straps(strips[1:])
    gate = gates[0]
    frame.box(POLY, gate - 65, N_TOP, gate + 65, P_BOTTOM)
    frame.box(POLY, TRIM_X + 105, N_TOP + 200, TRIM_X + 405, N_TOP + 500)
    frame.via("GatPoly", "Metal1", TRIM_X + 255, N_TOP + 350)
    if not frame.flip:
        link = TRIM_X + 255
    else:
        link = TRIM_X - 300
        frame.box(METAL1, link - 145, N_TOP + 250, TRIM_X + 385, N_TOP + 450)
    frame.via("Metal1", "Metal2", link, N_TOP + 350)
    frame.box(METAL1, link - 200, N_TOP + 180, link + 130, N_TOP + 520)
    frame.via("Metal1", "Metal2", link, HEIGHT - BAR)
    frame.box(METAL2, link - 145, N_TOP + 250, link + 145, HEIGHT - BAR + 100)

# vdda rail with its well tie, the clock column and the vssa column joining both edge rails
box(METAL1, 0, MIDDLE - 500, WIDTH, MIDDLE + 500)
box(ACTIV, 250, MIDDLE - 150, WIDTH - 250, MIDDLE + 150)
for x in range(500, WIDTH - 300, 620):
    via("Activ", "Metal1", x, MIDDLE)
box(METAL2, CLOCK - 145, BAR - 100, CLOCK + 145, HEIGHT - BAR + 100)
box(METAL2, WIDTH - 445, 200, WIDTH - 155, HEIGHT - 200)

label("vssa", 200, 300, METAL1_LABEL)
label("vdda", 200, MIDDLE, METAL1_LABEL)
label("clk", CLOCK, MIDDLE, METAL2_LABEL)
label("ck", WIDTH - 100, BAR, METAL1_LABEL)
label("ckb", WIDTH - 100, HEIGHT - BAR, METAL1_LABEL)

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sherot_clkbuf.gds")
