import itertools
import re
from dataclasses import dataclass, field

# BOOLEAN FUNCTIONS

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*)|(?P<const>[01])\b|(?P<op>[!'&*|+^()]))")


class FunctionError(ValueError):
    pass


def _tokenize(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            raise FunctionError(f"cannot read function {text!r} at {text[position:]!r}")
        spaced = match.group(0)[:1].isspace()
        position = match.end()
        if match["name"]:
            token = ("name", match["name"])
        elif match["const"]:
            token = ("const", match["const"] == "1")
        else:
            token = ("op", match["op"])
        # A space between two operands is an AND
        if spaced and tokens and _ends_operand(tokens[-1]) and _starts_operand(token):
            tokens.append(("op", "&"))
        tokens.append(token)
    return tokens


def _ends_operand(token):
    return token[0] in ("name", "const") or token in (("op", ")"), ("op", "'"))


def _starts_operand(token):
    return token[0] in ("name", "const") or token in (("op", "("), ("op", "!"))


class _Parser:
    # Precedence: ' and ! bind tightest, then & and *, then ^, then | and +

    def __init__(self, text):
        self.text = text
        self.tokens = _tokenize(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise FunctionError("empty function")
        node = self.parse_or()
        if self.peek() != (None, None):
            raise FunctionError(f"cannot read function {self.text!r}: stray {self.peek()[1]!r}")
        return node

    def parse_or(self):
        node = self.parse_xor()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            node = ("or", node, self.parse_xor())
        return node

    def parse_xor(self):
        node = self.parse_and()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("xor", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_unary()
        while self.peek() in (("op", "&"), ("op", "*")):
            self.take()
            node = ("and", node, self.parse_unary())
        return node

    def parse_unary(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.parse_unary())
        node = self.parse_atom()
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node

    def parse_atom(self):
        kind, value = self.take()
        if kind == "name":
            return ("var", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self.parse_or()
            if self.take() != ("op", ")"):
                raise FunctionError(f"cannot read function {self.text!r}: missing ')'")
            return node
        raise FunctionError(f"cannot read function {self.text!r}: unexpected {value!r}")


def parse_function(text):
    return _Parser(text).parse()


def evaluate(node, values):
    kind = node[0]
    if kind == "var":
        if node[1] not in values:
            raise FunctionError(f"function names pin {node[1]!r}, which has no value")
        return bool(values[node[1]])
    if kind == "const":
        return node[1]
    if kind == "not":
        return not evaluate(node[1], values)
    left, right = evaluate(node[1], values), evaluate(node[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def variables(node):
    if node[0] == "var":
        return {node[1]}
    if node[0] == "const":
        return set()
    return set().union(*(variables(child) for child in node[1:]))


# ARCS AND STATES

@dataclass
class SideState:
    values: dict           # side input name -> 0 or 1
    positive: bool         # output follows the related pin; for a three-state arc, the output ends high

    def when(self, order):
        return when_string({name: self.values[name] for name in order if name in self.values})


@dataclass
class Arc:
    related_pin: str
    pin: str
    states: list = field(default_factory=list)
    timing_type: str = "combinational"
    enable_sense: str = None         # three-state arcs: the sense of the related pin to the enable
    sense_group: bool = False        # one of the two groups of a pin whose states differ in sense

    @property
    def label(self):
        kind = "" if self.timing_type == "combinational" else f" {self.timing_type.removeprefix('three_state_')}"
        group = f"~{self.timing_sense[:3]}" if self.sense_group else ""
        return f"{self.related_pin}->{self.pin}{group}{kind}"

    @property
    def timing_sense(self):
        if self.enable_sense:
            return self.enable_sense
        senses = {state.positive for state in self.states}
        if senses == {True}:
            return "positive_unate"
        if senses == {False}:
            return "negative_unate"
        raise FunctionError(f"{self.related_pin} to {self.pin} holds states of both senses in one group")


def sensitising_states(function, inputs, related_pin, allowed=None):
    """Side-input assignments under which toggling related_pin toggles the output.

    allowed, a function of the inputs, limits the states to those where it is true.
    """
    node = parse_function(function) if isinstance(function, str) else function
    side = [name for name in inputs if name != related_pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(side)):
        values = dict(zip(side, bits))
        if allowed is not None and not all(evaluate(allowed, {**values, related_pin: bit}) for bit in (0, 1)):
            continue
        low = evaluate(node, {**values, related_pin: 0})
        high = evaluate(node, {**values, related_pin: 1})
        if low != high:
            states.append(SideState(values, positive=high))
    return states


def _checked(function, inputs, output):
    node = parse_function(function) if isinstance(function, str) else function
    unknown = variables(node) - set(inputs)
    if unknown:
        raise FunctionError(f"function of {output} names {', '.join(sorted(unknown))}, which are not inputs")
    return node


def combinational_arcs(function, inputs, output, three_state=None):
    """Arcs of an output; a three-state output's arcs are taken where it is enabled.

    A pin whose states differ in sense gets two groups, positive_unate from its states of that
    sense and negative_unate from the others, as the kit writes them. One non_unate group would
    give each input edge the delay of the slower sense (design review R37).
    """
    node = _checked(function, inputs, output)
    enabled = ("not", _checked(three_state, inputs, output)) if three_state else None
    arcs = []
    for pin in inputs:
        states = sensitising_states(node, inputs, pin, enabled)
        positive = [state for state in states if state.positive]
        negative = [state for state in states if not state.positive]
        if positive and negative:
            arcs += [Arc(pin, output, positive, sense_group=True), Arc(pin, output, negative, sense_group=True)]
        elif states:
            arcs.append(Arc(pin, output, states))
    return arcs


def three_state_arcs(function, three_state, inputs, output):
    """three_state_enable and three_state_disable arcs of each pin that toggles the enable.

    A state's output level is the function's value there; positive means the output ends, or
    starts, high.
    """
    node = _checked(function, inputs, output)
    disabled = _checked(three_state, inputs, output)
    arcs = []
    for pin in inputs:
        if pin in variables(disabled) and pin in variables(node):
            raise FunctionError(f"{output}: {pin} both enables the output and sets its level")
        states = sensitising_states(disabled, inputs, pin)
        if not states:
            continue
        if len({state.positive for state in states}) > 1:
            raise FunctionError(f"{output}: {pin} enables the output on both edges")
        # three_state is true when disabled: a positive pin disables on its rising edge
        disables_on_rise = states[0].positive
        levels = [SideState(state.values, evaluate(node, {**state.values, pin: 0})) for state in states]
        arcs.append(Arc(pin, output, levels, "three_state_enable",
                        "negative_unate" if disables_on_rise else "positive_unate"))
        arcs.append(Arc(pin, output, levels, "three_state_disable",
                        "positive_unate" if disables_on_rise else "negative_unate"))
    return arcs


def group_conditions(states, order):
    """Liberty `when` and SDF COND of a sense group: the states of the group, OR-ed.

    Without them OpenSTA writes both groups of a pin pair as one IOPATH, and reading the SDF
    back gives each group the other's delays (design review R80).
    """
    terms = [{name: state.values[name] for name in order if name in state.values} for state in states]
    if not terms or not all(terms):
        raise FunctionError("a sense group needs states with side inputs")
    when = "|".join(f"({when_string(term)})" if len(terms) > 1 else when_string(term) for term in terms)
    conds = [" && ".join(f"{name} == 1'b{bit}" for name, bit in term.items()) for term in terms]
    sdf_cond = " || ".join(f"({cond})" if len(terms) > 1 else cond for cond in conds)
    return when, sdf_cond


def input_states(inputs):
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def when_string(values):
    return "&".join(name if bit else f"!{name}" for name, bit in values.items())


def parse_when(text, inputs):
    """Input vector of a leakage `when` string that names every input once."""
    values = {}
    for term in text.split("&"):
        term = term.strip()
        match = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", term)
        if not match:
            raise FunctionError(f"cannot read when string {text!r} at {term!r}")
        name = match[2]
        if name not in inputs or name in values:
            raise FunctionError(f"when string {text!r} names {name!r} wrongly")
        values[name] = 0 if match[1] else 1
    if set(values) != set(inputs):
        raise FunctionError(f"when string {text!r} does not give every input of {', '.join(inputs)}")
    return {name: values[name] for name in inputs}


# PICKING

def slowest(values):
    """Index of the largest value; the first wins a tie."""
    if not values:
        raise ValueError("no values to pick from")
    best = 0
    for index, value in enumerate(values):
        if value > values[best]:
            best = index
    return best
