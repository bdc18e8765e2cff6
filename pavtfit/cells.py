from dataclasses import dataclass, field

PREFIX = "sky130_fd_sc_hd__"


@dataclass(frozen=True)
class State:
    """Levels of the side inputs while the related pin switches."""
    levels: tuple  # ((pin, 0 or 1), ...)

    @property
    def tag(self):
        return "".join(f"{pin.lower()}{level}" for pin, level in self.levels) or "none"

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.levels)


@dataclass(frozen=True)
class Arc:
    pin: str
    sense: str  # negative_unate or positive_unate
    states: tuple

    @property
    def has_side_states(self):
        return len(self.states) > 1


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    function: str
    arcs: tuple = field(default_factory=tuple)

    @property
    def full_name(self):
        return PREFIX + self.name

    def ports(self):
        return list(self.inputs) + ["VGND", "VNB", "VPB", "VPWR", self.output]

    def has_when_arcs(self, arc):
        """Whether the arc is written with a when arc for each side state as well as its default arc.

        A pin with arcs of both senses (mux2_1 S) takes them too, although each arc has one state,
        because OpenSTA writes arcs without a when into SDF with no COND, and read_sdf then gives
        both senses the delay of the IOPATH it reads last.
        """
        return arc.has_side_states or sum(other.pin == arc.pin for other in self.arcs) > 1


def _state(**levels):
    return State(tuple(sorted(levels.items())))


CELLS = {
    "inv_1": Cell("inv_1", ("A",), "Y", "(!A)",
                  (Arc("A", "negative_unate", (_state(),)),)),
    "inv_4": Cell("inv_4", ("A",), "Y", "(!A)",
                  (Arc("A", "negative_unate", (_state(),)),)),
    "nand2_1": Cell("nand2_1", ("A", "B"), "Y", "(!A) | (!B)",
                    (Arc("A", "negative_unate", (_state(B=1),)),
                     Arc("B", "negative_unate", (_state(A=1),)))),
    "nor2_1": Cell("nor2_1", ("A", "B"), "Y", "(!A&!B)",
                   (Arc("A", "negative_unate", (_state(B=0),)),
                    Arc("B", "negative_unate", (_state(A=0),)))),
    "a21oi_1": Cell("a21oi_1", ("A1", "A2", "B1"), "Y", "(!A1&!B1) | (!A2&!B1)",
                    (Arc("A1", "negative_unate", (_state(A2=1, B1=0),)),
                     Arc("A2", "negative_unate", (_state(A1=1, B1=0),)),
                     Arc("B1", "negative_unate", (_state(A1=0, A2=0),
                                                  _state(A1=0, A2=1),
                                                  _state(A1=1, A2=0))))),
    "mux2_1": Cell("mux2_1", ("A0", "A1", "S"), "X", "(A0&!S) | (A1&S)",
                   (Arc("A0", "positive_unate", (_state(A1=0, S=0), _state(A1=1, S=0))),
                    Arc("A1", "positive_unate", (_state(A0=0, S=1), _state(A0=1, S=1))),
                    Arc("S", "positive_unate", (_state(A0=0, A1=1),)),
                    Arc("S", "negative_unate", (_state(A0=1, A1=0),)))),
}


class UnknownCell(KeyError):
    """A KeyError, for the callers that catch one, that prints as its plain message."""

    def __str__(self):
        return self.args[0]


def cell(name):
    short = name[len(PREFIX):] if isinstance(name, str) and name.startswith(PREFIX) else name
    if short not in CELLS:
        raise UnknownCell(f"unknown cell {name}, not one of {', '.join(CELLS)}")
    return CELLS[short]
