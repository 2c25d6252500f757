This file holds a note, not a layout.
rect 0 0 100 100
