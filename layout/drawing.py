"""Drawing primitives of the layout scripts: the layers they draw, the 5 nm grid, and a top cell
that holds the kit's device cells (as a Magic script wrote them) with rectangles, labels and via
stacks added to it."""
import gdstk

LAYERS = dict(dnw=(64, 18), nwell=(64, 20), tap=(65, 44), psdm=(94, 20), nsdm=(93, 44),
              hvi=(75, 20), poly=(66, 20), licon=(66, 44), li=(67, 20), mcon=(67, 44),
              m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44),
              m4=(71, 20))
TEXT = dict(li=(67, 5), m1=(68, 5), m2=(69, 5), m3=(70, 5), m4=(71, 5))


def g(v):  # the 5 nm manufacturing grid
    return round(v / 0.005) * 0.005


class Drawing:
    """The top cell NAME, and the device cells of SRC: the instances of its cell HOLDER, named
    left to right by NAMES (each Magic script writes them in that order)."""

    def __init__(self, src, holder, names, name):
        devices = gdstk.read_gds(src)
        cell = next(c for c in devices.cells if c.name == holder)
        self.dev = dict(zip(names, [r.cell for r in sorted(cell.references, key=lambda r: r.origin[0])]))
        self.lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
        for c in devices.cells:
            if c.name != holder:
                self.lib.add(c)
        self.top = self.lib.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((g(min(x0, x1)), g(min(y0, y1))),
                                     (g(max(x0, x1)), g(max(y0, y1))), *LAYERS[layer]))

    def box(self, layer, x, y, w, h):  # centred
        self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (g(x), g(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def via1(self, x, y):  # met1 pad 0.26 x 0.32 and met2 pad 0.32 x 0.26 around a 0.15 via
        self.box("via1", x, y, 0.15, 0.15)
        self.box("m1", x, y, 0.26, 0.32)
        self.box("m2", x, y, 0.32, 0.26)

    def via2(self, x, y):
        self.box("via2", x, y, 0.2, 0.2)
        self.box("m2", x, y, 0.4, 0.4)
        self.box("m3", x, y, 0.4, 0.4)

    def via3(self, x, y):
        self.box("via3", x, y, 0.2, 0.2)
        self.box("m3", x, y, 0.44, 0.44)
        self.box("m4", x, y, 0.44, 0.44)

    def tap_strip(self, x0, y0, x1, y1, pitch=2.0):
        """Substrate tap (p+ tap, li, met1) over the rectangle, contacts every pitch along it."""
        for layer in ("tap", "li", "m1"):
            self.rect(layer, x0, y0, x1, y1)
        self.rect("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        horiz = (x1 - x0) > (y1 - y0)
        for i in range(1, int(((x1 - x0) if horiz else (y1 - y0)) // pitch)):
            cx = x0 + pitch * i if horiz else (x0 + x1) / 2
            cy = (y0 + y1) / 2 if horiz else y0 + pitch * i
            self.box("licon", cx, cy, 0.17, 0.17)
            self.box("mcon", cx, cy, 0.17, 0.17)

    def tap_ring(self, x0, y0, x1, y1, w=0.6, pitch=2.0):
        self.tap_strip(x0, y0, x1, y0 + w, pitch)
        self.tap_strip(x0, y1 - w, x1, y1, pitch)
        self.tap_strip(x0, y0 + w, x0 + w, y1 - w, pitch)
        self.tap_strip(x1 - w, y0 + w, x1, y1 - w, pitch)
