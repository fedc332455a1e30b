from .interpolation import interpolate
from .model import (CONSTRAINT_TABLES, DELAY_TABLES, TABLE_NAMES, Cell, FlipFlop, Latch, Library, LibertyError, Pin,
                    Statetable, Table, Timing)
from .reader import read_library
from .tools import check_with_opensta, check_with_yosys
from .writer import write_library
