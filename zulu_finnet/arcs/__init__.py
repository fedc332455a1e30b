from . import clock_to_output, d_to_q, pin_capacitance, setup_hold
from .naming import arc_name

# One procedure per measurement kind: characterise(cm, spec, header, scope, reference) returns its part of a cell's
# characterisation, and a procedure that writes tables also gives TABLES, EDGES and remeasure().
PROCEDURES = {procedure.KIND: procedure for procedure in (clock_to_output, d_to_q, pin_capacitance, setup_hold)}


def edges(arc):
    """The edges of an arc and the tables of each, from the procedure that measured it."""
    return PROCEDURES[arc["procedure"]].EDGES
