import pya


def um(v):
    return int(round(v * 1000))


def box(x1, y1, x2, y2):
    return pya.Box(um(x1), um(y1), um(x2), um(y2))


def new_cell(name):
    # the kit's 1 nm grid
    ly = pya.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell(name)
