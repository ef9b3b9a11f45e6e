"""Liberty-style Boolean functions and the timing arcs that they imply."""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([01])|(.))")


class FunctionError(Exception):
    pass


class Function:
    """A parsed function such as "(A0&!S) | (A1&S)", with ! & | ^ and parentheses."""

    def __init__(self, text):
        self.text = text
        self._tokens = []
        for name, constant, other in TOKEN.findall(text.strip()):
            if name:
                self._tokens.append(("name", name))
            elif constant:
                self._tokens.append(("const", constant == "1"))
            elif other in "!&|^()":
                self._tokens.append((other, None))
            else:
                raise FunctionError(f"{text!r}: unexpected {other!r}")
        if not self._tokens:
            raise FunctionError("empty function")
        self._position = 0
        self._tree = self._either()
        if self._position != len(self._tokens):
            raise FunctionError(f"{text!r}: trailing {self._tokens[self._position][0]!r}")
        self.inputs = sorted(self._names(self._tree))

    # Liberty's precedence, lowest first: | then & then ^ then !, so A^B&C is (A^B)&C as Yosys reads it
    def _peek(self):
        return self._tokens[self._position][0] if self._position < len(self._tokens) else None

    def _take(self):
        token = self._tokens[self._position]
        self._position += 1
        return token

    def _binary(self, operator, lower):
        node = lower()
        while self._peek() == operator:
            self._take()
            node = (operator, node, lower())
        return node

    def _either(self):
        return self._binary("|", self._both)

    def _both(self):
        return self._binary("&", self._xor)

    def _xor(self):
        return self._binary("^", self._unary)

    def _unary(self):
        kind = self._peek()
        if kind == "!":
            self._take()
            return ("!", self._unary())
        if kind == "(":
            self._take()
            node = self._either()
            if self._peek() != ")":
                raise FunctionError(f"{self.text!r}: unbalanced parenthesis")
            self._take()
            return node
        if kind in ("name", "const"):
            return self._take()
        raise FunctionError(f"{self.text!r}: an operand is missing")

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def _value(self, node, state):
        kind = node[0]
        if kind == "name":
            return state[node[1]]
        if kind == "const":
            return node[1]
        if kind == "!":
            return not self._value(node[1], state)
        left, right = self._value(node[1], state), self._value(node[2], state)
        return {"&": left and right, "|": left or right, "^": left != right}[kind]

    def verilog(self):
        """The function as a Verilog expression. Every XOR is put in parentheses, because Verilog binds & tighter."""
        return _verilog(self._tree, 0)

    def __call__(self, state):
        missing = [name for name in self.inputs if name not in state]
        if missing:
            raise FunctionError(f"{self.text!r}: no value for {', '.join(missing)}")
        odd = [name for name in self.inputs if state[name] not in (0, 1)]
        if odd:
            raise FunctionError(f"{self.text!r}: {', '.join(odd)} must be 0 or 1")
        return bool(self._value(self._tree, {name: bool(value) for name, value in state.items()}))


VERILOG = {"|": (" | ", 1), "&": ("&", 2), "^": (" ^ ", 3)}


def _verilog(node, outer):
    kind = node[0]
    if kind == "name":
        return node[1]
    if kind == "const":
        return "1'b1" if node[1] else "1'b0"
    if kind == "!":
        return "!" + _verilog(node[1], 4)
    symbol, level = VERILOG[kind]
    text = _verilog(node[1], level) + symbol + _verilog(node[2], level)
    return f"({text})" if level < outer or level == 3 else text


def states(names):
    """Every assignment of the names, in counting order with the first name as the most significant bit."""
    for bits in itertools.product((False, True), repeat=len(names)):
        yield dict(zip(names, bits))


def condition(state):
    """A Liberty condition for one assignment, such as "A0&!A1"."""
    return "&".join(name if value else f"!{name}" for name, value in state.items()) or "1"


def arcs(inputs, outputs, complement=None, legal=None, three_state=None):
    """The arcs of a cell.

    Each arc is a dict with the related pin, the output, the sense, its kind and the side states that sensitise
    it. An input that moves an output both ways gives two arcs, each with a `when` condition over its side states.
    complement maps a follower pin to its leader: the two always move together as complements, so neither is
    a side input of the other's arcs. legal is a condition that every state before and after a move must meet.

    three_state maps an output to the condition under which it floats. Data arcs then hold only where the output
    is driven before and after the move, and a pin of the condition gets an enable and a disable arc, whose
    "edge_states" give the side states of each output edge (for a disable arc, rise is 0 to Z and fall 1 to Z).
    """
    repeated = sorted({pin for pin in inputs if inputs.count(pin) > 1})
    if repeated:
        raise FunctionError(f"input {', '.join(repeated)} is listed more than once")
    functions = {name: Function(text) for name, text in outputs.items()}
    for name, function in functions.items():
        unknown = [pin for pin in function.inputs if pin not in inputs]
        if unknown:
            raise FunctionError(f"output {name} uses {', '.join(unknown)}, which is not an input")
    partner = pairs(inputs, complement)
    allowed = Function(legal) if legal else None
    if allowed:
        unknown = [pin for pin in allowed.inputs if pin not in inputs]
        if unknown:
            raise FunctionError(f"legal uses {', '.join(unknown)}, which is not an input")
    offs = {}
    for output, text in (three_state or {}).items():
        if output not in functions:
            raise FunctionError(f"three_state names {output}, which is not an output")
        offs[output] = Function(text)
        unknown = [pin for pin in offs[output].inputs if pin not in inputs]
        if unknown:
            raise FunctionError(f"the three_state of {output} uses {', '.join(unknown)}, which is not an input")
        if not any(offs[output](state) for state in states(inputs)) or all(offs[output](state) for state in states(inputs)):
            raise FunctionError(f"the three_state of {output} must float it in some states and drive it in others")
    found = []
    for output, function in functions.items():
        off = offs.get(output)
        for pin in inputs:
            other = partner.get(pin)
            side = [name for name in inputs if name not in (pin, other)]
            by_sense = {"positive_unate": [], "negative_unate": []}
            enabling = {True: [], False: []}
            for state in states(side):
                low, high = ({**state, pin: level, **({other: not level} if other else {})} for level in (False, True))
                if allowed and not (allowed(low) and allowed(high)):
                    continue
                if off and off(low) != off(high):
                    enabling[not off(high)].append(state)
                elif off and off(low):
                    continue
                elif function(low) != function(high):
                    by_sense["positive_unate" if function(high) else "negative_unate"].append(state)
            split = all(by_sense.values())
            for sense, chosen in by_sense.items():
                if chosen:
                    when = " | ".join(condition(state) for state in chosen) if split else None
                    found.append({"pin": pin, "output": output, "sense": sense, "states": chosen, "when": when,
                                  "kind": "combinational"})
            for rising, chosen in enabling.items():
                if not chosen:
                    continue
                driven = {True: [], False: []}
                for state in chosen:
                    on = {**state, pin: rising, **({other: not rising} if other else {})}
                    driven[function(on)].append(state)
                sense = "positive_unate" if rising else "negative_unate"
                found.append({"pin": pin, "output": output, "sense": sense, "states": chosen, "when": None,
                              "kind": "three_state_enable", "edge_states": {"rise": driven[True], "fall": driven[False]}})
                found.append({"pin": pin, "output": output, "sense": OPPOSITE[sense], "states": chosen, "when": None,
                              "kind": "three_state_disable", "edge_states": {"rise": driven[False], "fall": driven[True]}})
    return found


OPPOSITE = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}


def pairs(inputs, complement):
    """Both directions of a follower-to-leader map, checked against the inputs."""
    partner = {}
    for follower, leader in (complement or {}).items():
        if follower not in inputs or leader not in inputs:
            raise FunctionError(f"the pair {follower} and {leader} must both be inputs")
        if follower == leader or follower in partner or leader in partner:
            raise FunctionError(f"{follower} and {leader} cannot be a pair: each pin belongs to one pair at most")
        partner[follower], partner[leader] = leader, follower
    return partner
