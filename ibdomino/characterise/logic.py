"""Liberty functions, the arcs they sensitize and the slowest side state of each."""

import itertools
import re
from dataclasses import dataclass

from ibdomino.characterise.runner import CharacteriseError

_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|(.))")


class Function:
    """A Liberty function such as "!(A & B) | C", with ! or a trailing ' for not, & or juxtaposition for and."""

    def __init__(self, text):
        self.text = text
        self.tokens = [(name, symbol) for name, symbol in _TOKEN.findall(text) if name or symbol.strip()]
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise CharacteriseError(f"function '{text}': unexpected '{self._peek()}'")
        self.inputs = sorted(self._names(self.tree))

    def __call__(self, values):
        return self._value(self.tree, values)

    # PARSER
    def _peek(self):
        if self.position >= len(self.tokens):
            return None
        name, symbol = self.tokens[self.position]
        return name or symbol

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in ("|", "+", "^"):
            operator = "xor" if self._take() == "^" else "or"
            node = (operator, node, self._and())
        return node

    def _and(self):
        node = self._not()
        while self._peek() in ("&", "*") or (self._peek() not in (None, "|", "+", "^", ")", "'")):
            if self._peek() in ("&", "*"):
                self._take()
            node = ("and", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            node = ("not", self._not())
        else:
            node = self._atom()
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        token = self._take()
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise CharacteriseError(f"function '{self.text}': unbalanced parenthesis")
            return node
        if token in ("0", "1"):
            return ("const", token == "1")
        if token is None or not re.fullmatch(r"[A-Za-z_]\w*", token):
            raise CharacteriseError(f"function '{self.text}': unexpected '{token}'")
        return ("pin", token)

    def _names(self, node):
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def _value(self, node, values):
        kind = node[0]
        if kind == "pin":
            if node[1] not in values:
                raise CharacteriseError(f"function '{self.text}': no value for {node[1]}")
            return bool(values[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return not self._value(node[1], values)
        left, right = self._value(node[1], values), self._value(node[2], values)
        return {"and": left and right, "or": left or right, "xor": left != right}[kind]


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str                       # positive_unate or negative_unate
    side_states: tuple               # each a tuple of (pin, value) for the other inputs


def arcs(inputs, outputs, legal=None):
    """Every input-to-output arc of a combinational cell, with the side states that sensitize it. With a
    legal-state Function, a side state counts only if it is legal with the pin both low and high."""
    found = []
    for output, text in outputs.items():
        function = Function(text)
        unknown = set(function.inputs) - set(inputs)
        if unknown:
            raise CharacteriseError(f"output {output}: function names {', '.join(sorted(unknown))}, not an input")
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            states, senses = [], set()
            for bits in itertools.product((0, 1), repeat=len(others)):
                state = tuple(zip(others, bits))
                if legal is not None and not (legal({**dict(state), pin: 0}) and legal({**dict(state), pin: 1})):
                    continue
                low = function({**dict(state), pin: 0})
                high = function({**dict(state), pin: 1})
                if low != high:
                    states.append(state)
                    senses.add("positive_unate" if high else "negative_unate")
            if not states:
                continue
            if len(senses) > 1:
                raise CharacteriseError(f"arc {pin} to {output} is not unate; such arcs are not characterised yet")
            found.append(Arc(pin, output, senses.pop(), tuple(states)))
    return found


def slowest(delays):
    """The side state of the largest delay, from {state: delay}; equal delays keep the first state given."""
    if not delays:
        raise CharacteriseError("no side state to pick from")
    return max(delays, key=delays.get)
