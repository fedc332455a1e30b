from dataclasses import dataclass, field

from .kit import CELL_SUFFIX


@dataclass(frozen=True)
class Constraint:
    """A pin with setup and hold to the clock: its Liberty `when`, and the levels of the other data inputs
    it is measured at. With more than one state, each entry is the worst over them."""
    pin: str
    when: str = None
    states: tuple = ({},)

    def __post_init__(self):
        # Held as sorted (pin, level) pairs, so that a constraint can key a table of results.
        object.__setattr__(self, "states", tuple(tuple(sorted(dict(state).items())) for state in self.states))


@dataclass(frozen=True)
class Pulse:
    """A minimum pulse width on a pin: a high pulse (the Liberty arc's rise_constraint) or a low one
    (its fall_constraint)."""
    pin: str
    high: bool


@dataclass(frozen=True)
class CellSpec:
    """A sequential cell with one clock and one output, and how it is characterised: a rising-edge flip-flop
    (group ff, next_state its Liberty next_state), a latch (group latch, next_state its data_in and
    `enable` its Liberty enable, CLK while transparent high or !CLK while transparent low) or an integrated
    clock gate (group clock_gate: an internal latch IQ, transparent while `enable`, stores next_state, and
    the output is `function` of the clock and IQ)."""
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
    constraints: tuple = ()
    # Ohms from every node to ground in the second deck of the constraint benches, for a cell whose
    # benches can stall or meet a singular matrix at their operating point; None keeps the smaller step.
    constraint_retry_shunt: float = None
    enable: str = None
    pulses: tuple = ()
    # The node of the kit's extraction, inside the cell, that holds a clock gate's stored state IQ.
    state_node: str = None

    def __post_init__(self):
        if self.group not in ("ff", "latch", "clock_gate"):
            raise ValueError(f"{self.name}: unknown sequential group {self.group}")
        if (self.group in ("latch", "clock_gate")) != (self.enable is not None):
            raise ValueError(f"{self.name}: a latch or clock gate, and only they, have an enable")
        if self.group == "clock_gate" and self.enable != f"!{self.clock}":
            raise ValueError(f"{self.name}: a clock gate's latch is transparent while the clock is low")
        for pulse in self.pulses:
            if pulse.pin not in self.inputs:
                raise ValueError(f"{self.name}: the pulsed pin {pulse.pin} is not an input")
        if len(set(self.pulses)) != len(self.pulses):
            raise ValueError(f"{self.name}: a pulse is listed twice")
        if self.enable is not None and self.enable not in (self.clock, f"!{self.clock}"):
            raise ValueError(f"{self.name}: the enable {self.enable} is not the clock or its inverse")

    @property
    def opening_rising(self):
        """Whether the clock edge that moves the output (a flop's active edge, a latch's opening) rises."""
        return self.group in ("ff", "clock_gate") or self.enable == self.clock

    @property
    def closing_rising(self):
        """Whether the clock edge that setup and hold are taken to (a flop's active edge, a latch's closing)
        rises."""
        return self.group == "ff" or self.enable != self.clock

    @property
    def clock_timing_type(self):
        return "rising_edge" if self.opening_rising else "falling_edge"

    @property
    def constraint_types(self):
        sense = "rising" if self.closing_rising else "falling"
        return (f"setup_{sense}", f"hold_{sense}")


# The six cells of the design; a cell enters the table below when its procedures are built.
KIT_CELLS = tuple(f"{name}{CELL_SUFFIX}" for name in
                  ("DFFHQNx1", "SDFHx2", "DHLx1", "DLLx2", "ICGx3", "DFFASRHQNx1"))

# CELL TABLE
CELLS = {
    f"DFFHQNx1{CELL_SUFFIX}": CellSpec(
        name=f"DFFHQNx1{CELL_SUFFIX}", group="ff", clock="CLK", data="D", output="QN", inverting=True,
        inputs=("CLK", "D"), next_state="D", function="IQN",
        procedures=("clock_to_output", "pin_capacitance", "setup_hold", "min_pulse_width"),
        sample_corners=("tt",), configurations=("bsimcmg", "ann", "bsimcmg_release", "ann_release"),
        constraints=(Constraint("D"),), pulses=(Pulse("CLK", True), Pulse("CLK", False))),
    # The scan flop: D is constrained while SE selects it and SI while SE selects SI. SE matters only where
    # D and SI differ, so its entries are the worst of the two such states.
    f"SDFHx2{CELL_SUFFIX}": CellSpec(
        name=f"SDFHx2{CELL_SUFFIX}", group="ff", clock="CLK", data="D", output="QN", inverting=True,
        inputs=("CLK", "SE", "D", "SI"), next_state="(SE & SI) | (!SE & D)", function="IQN",
        procedures=("clock_to_output", "pin_capacitance", "setup_hold", "min_pulse_width"),
        configurations=("bsimcmg_release", "ann_release"), fixed={"SE": 0, "SI": 0},
        pulses=(Pulse("CLK", True), Pulse("CLK", False)),
        # KLU meets a singular matrix at node n_qn_7 in some of its constraint benches (design review A18).
        constraint_retry_shunt=1e12,
        constraints=(Constraint("D", when="!SE", states=({"SE": 0, "SI": 0},)),
                     Constraint("SI", when="SE", states=({"SE": 1, "D": 0},)),
                     Constraint("SE", states=({"D": 1, "SI": 0}, {"D": 0, "SI": 1})))),
    # The latches: Q follows D while the latch is transparent, CLK high for DHLx1 and low for DLLx2. Setup and
    # hold are taken to the closing edge by the latch criteria (design review DR6).
    f"DHLx1{CELL_SUFFIX}": CellSpec(
        name=f"DHLx1{CELL_SUFFIX}", group="latch", clock="CLK", data="D", output="Q", inverting=False,
        inputs=("CLK", "D"), next_state="D", function="IQ", enable="CLK",
        procedures=("clock_to_output", "d_to_q", "pin_capacitance", "setup_hold", "min_pulse_width"),
        sample_corners=("tt",), configurations=("bsimcmg", "ann", "bsimcmg_release", "ann_release"),
        constraints=(Constraint("D"),), pulses=(Pulse("CLK", True),)),
    f"DLLx2{CELL_SUFFIX}": CellSpec(
        name=f"DLLx2{CELL_SUFFIX}", group="latch", clock="CLK", data="D", output="Q", inverting=False,
        inputs=("CLK", "D"), next_state="D", function="IQ", enable="!CLK",
        procedures=("clock_to_output", "d_to_q", "pin_capacitance", "setup_hold", "min_pulse_width"),
        configurations=("bsimcmg_release", "ann_release"),
        constraints=(Constraint("D"),), pulses=(Pulse("CLK", False),)),
    # The clock gate: IQ follows ENA | SE while CLK is low and GCLK = CLK & IQ. CLK to GCLK is measured with
    # the gate enabled (`fixed`); ENA is constrained with SE low and SE with ENA low, the only states in
    # which each decides IQ. A rising ENA or SE enables the gate and a falling one disables it.
    f"ICGx3{CELL_SUFFIX}": CellSpec(
        name=f"ICGx3{CELL_SUFFIX}", group="clock_gate", clock="CLK", data="ENA", output="GCLK", inverting=False,
        inputs=("CLK", "ENA", "SE"), next_state="ENA | SE", function="CLK & IQ", enable="!CLK",
        procedures=("gated_clock", "pin_capacitance", "clock_gate_enable", "min_pulse_width"),
        sample_corners=("tt",), configurations=("bsimcmg", "ann", "bsimcmg_release", "ann_release"),
        fixed={"ENA": 1, "SE": 0},
        constraints=(Constraint("ENA", when="!SE", states=({"SE": 0},)),
                     Constraint("SE", when="!ENA", states=({"ENA": 0},))),
        pulses=(Pulse("CLK", True), Pulse("CLK", False)), state_node="N_M3_d"),
}
