import sys

from draw import METAL1, METAL2, Drawing

# segment order, left to right: p and n are the two loads, -- a dummy on vssa
ORDER = ["--", "p", "n", "n", "p", "--"]

# segment size and grid, nm
WIDTH = 4000
LENGTH = 30590
PITCH = WIDTH + 1000
STRIP = 300
RAIL = -1500

drawing = Drawing("sherot_load")
pcell, place, box, via, label = drawing.pcell, drawing.place, drawing.box, drawing.via, drawing.label

segment = pcell("rppd", w=f"{WIDTH / 1000:g}u", l=f"{LENGTH / 1000:g}u", b="0")
xs = [index * PITCH for index in range(len(ORDER))]
for x in xs:
    place(segment, x, 0)

bottom = (-430, -130)
top = (LENGTH + 130, LENGTH + 430)
head_y = {"bottom": sum(bottom) // 2, "top": sum(top) // 2}


def head_bar(x1, x2, head):
    y1, y2 = bottom if head == "bottom" else top
    box(METAL1, x1, y1, x2, y2)


p_first, p_last = [x for x, net in zip(xs, ORDER) if net == "p"]
n_first, n_last = [x for x, net in zip(xs, ORDER) if net == "n"]

# series joins at the bottom: n on Metal1 between neighbours, p on Metal2 over them
head_bar(n_first + 20, n_last + WIDTH - 20, "bottom")
for x in (p_first, p_last):
    via("Metal1", "Metal2", x + WIDTH // 2, head_y["bottom"])
box(METAL2, p_first + WIDTH // 2, head_y["bottom"] - 100, p_last + WIDTH // 2, head_y["bottom"] + 100)

# outputs leave at the top
port_y = LENGTH + 1300
for x, port in ((p_first, "outp"), (n_first, "outn")):
    box(METAL1, x + WIDTH // 2 - 150, top[0], x + WIDTH // 2 + 150, port_y + 105)
    via("Metal1", "Metal2", x + WIDTH // 2, port_y)
    box(METAL2, x + WIDTH // 2 - 300, port_y - 250, x + WIDTH // 2 + 300, port_y + 250)
    label(port, x + WIDTH // 2, port_y)

# vssa ends of both loads and the right dummy
head_bar(n_last + 20, xs[-1] + WIDTH + 200 + STRIP, "top")

# dummies: both heads tied by a side strip, which runs down to the vssa rail
for x, side in ((xs[0], -1), (xs[-1], 1)):
    strip = x - 200 - STRIP if side < 0 else x + WIDTH + 200
    box(METAL1, strip, RAIL - 105, strip + STRIP, top[1])
    for head in ("bottom", "top"):
        head_bar(min(strip, x + 20), max(strip + STRIP, x + WIDTH - 20), head)
    via("Metal1", "Metal2", strip + STRIP // 2, RAIL)

# substrate tie beside the right strip, the bulk of every segment
tap_x = xs[-1] + WIDTH + 200 + STRIP + 600
place(pcell("ptap1"), tap_x, RAIL - 390)
box(METAL1, xs[-1] + WIDTH + 200, RAIL - 105, tap_x + 640, RAIL + 105)

rail_left = xs[0] - 200 - STRIP
box(METAL2, rail_left, RAIL - 100, xs[-1] + WIDTH + 200 + STRIP, RAIL + 100)
label("vssa", rail_left + STRIP // 2, RAIL)

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sherot_load.gds")
