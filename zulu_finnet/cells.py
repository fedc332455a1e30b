from dataclasses import dataclass, field

from .kit import CELL_SUFFIX


@dataclass(frozen=True)
class CellSpec:
    """A rising-edge flip-flop with one data input and an inverting output, and how it is characterised."""
    name: str
    group: str
    clock: str
    data: str
    output: str
    inverting: bool
    inputs: tuple
    next_state: str
    function: str
    procedures: tuple
    sample_corners: tuple = ()
    configurations: tuple = ()
    fixed: dict = field(default_factory=dict)


# The six cells of the design; a cell enters the table below when its procedures are built.
KIT_CELLS = tuple(f"{name}{CELL_SUFFIX}" for name in
                  ("DFFHQNx1", "SDFHx2", "DHLx1", "DLLx2", "ICGx3", "DFFASRHQNx1"))

# CELL TABLE
CELLS = {
    f"DFFHQNx1{CELL_SUFFIX}": CellSpec(
        name=f"DFFHQNx1{CELL_SUFFIX}", group="ff", clock="CLK", data="D", output="QN", inverting=True,
        inputs=("CLK", "D"), next_state="D", function="IQN", procedures=("clock_to_output", "pin_capacitance"),
        sample_corners=("tt",), configurations=("bsimcmg", "ann")),
}
