"""npn13G2 device with a contacted substrate ring"""

from rumgrid.cells import draw

# Nx = 1 PCell outline, relative to the emitter centre (um)
RING_OUTER = (-3.15, -3.13, 3.15, 3.58)
RING_WIDTH = 0.50
COLLECTOR_BAR = (-0.925, 1.01, 0.925, 1.25)
BASE_BAR = (-0.975, -1.26, 0.975, -1.02)
EMITTER_M2 = (-0.925, -0.785, 0.925, 0.77)
PITCH = 7.1
ROW_HEIGHT = 7.0


def npn13g2(cell, x, y):
    """Place an npn13G2 at (x, y) and contact the bottom of its ring to Metal1."""
    device = draw.pcell(cell.layout(), "npn13G2", Nx=1, le="0.9u", we="0.07u")
    draw.place(cell, device, x, y)
    left, bottom, right, _ = RING_OUTER
    draw.contact_row(cell, x + left, x + right, y + bottom, y + bottom + RING_WIDTH)
    return device


def base_y(row_y):
    return row_y + (BASE_BAR[1] + BASE_BAR[3]) / 2


def collector_y(row_y):
    return row_y + (COLLECTOR_BAR[1] + COLLECTOR_BAR[3]) / 2


def ring_y(row_y):
    return row_y + RING_OUTER[1] + RING_WIDTH / 2
