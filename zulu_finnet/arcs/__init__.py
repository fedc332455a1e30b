from . import (clock_gate_enable, clock_to_output, d_to_q, gated_clock, min_pulse_width, pin_capacitance,
               setup_hold)
from .naming import arc_name

# One procedure per measurement kind: characterise(cm, spec, header, scope, reference) returns its part of a cell's
# characterisation, and a procedure that writes tables also gives TABLES, EDGES and remeasure().
PROCEDURES = {procedure.KIND: procedure for procedure in (clock_to_output, d_to_q, gated_clock, pin_capacitance,
                                                          setup_hold, clock_gate_enable, min_pulse_width)}


def edges(arc):
    """The edges of an arc and the tables of each, from the procedure that measured it."""
    return PROCEDURES[arc["procedure"]].EDGES
