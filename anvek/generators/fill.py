"""Fill cells, LEF CLASS CORE SPACER: an_fill4 and an_fill1. The frame alone, with no device:
rails, rings, wells, implants and ThickGateOx carried across a gap in a row. One site leaves no
Act.b inside the side bars, so an_fill1's rings are filled with their tie Activ."""
from . import frame


def draw_fill4(layout, cell):
    frame.draw(layout, cell, 4)


def draw_fill1(layout, cell):
    frame.draw(layout, cell, 1)
