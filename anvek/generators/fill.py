from . import frame


def draw_fill4(layout, cell):
    frame.draw(layout, cell, 4)


def draw_fill1(layout, cell):
    # one site leaves no Act.b inside the side bars, so the frame fills its rings with tie Activ
    frame.draw(layout, cell, 1)
