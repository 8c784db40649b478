"""Boolean functions of the cells"""

import itertools
import re


class LogicError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
BINARY = {"|": 1, "+": 1, "^": 2, "&": 3, "*": 3}


class Expression:
    """A function in Liberty syntax: ! or ~ for not, & or * for and, | or + for or, ^ for xor"""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokens(text)
        self.position = 0
        self.tree = self._parse(0)
        if self.position != len(self.tokens):
            raise LogicError(f"cannot read the function {text!r} past {self.tokens[self.position][1]!r}")

    @staticmethod
    def _tokens(text):
        tokens = []
        for match in TOKEN.finditer(text):
            name, constant, symbol = match.groups()
            if name:
                tokens.append(("name", name))
            elif constant:
                tokens.append(("constant", int(constant)))
            elif symbol and symbol.strip():
                if symbol not in "!~()" and symbol not in BINARY:
                    raise LogicError(f"cannot read {symbol!r} in the function {text!r}")
                tokens.append(("symbol", symbol))
        if not tokens:
            raise LogicError("the function is empty")
        return tokens

    def _next(self):
        if self.position >= len(self.tokens):
            raise LogicError(f"the function {self.text!r} ends too early")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def _operand(self):
        kind, value = self._next()
        if kind == "name":
            return ("pin", value)
        if kind == "constant":
            return ("constant", value)
        if value in "!~":
            return ("not", self._operand())
        if value == "(":
            tree = self._parse(0)
            if self._next() != ("symbol", ")"):
                raise LogicError(f"unbalanced parentheses in the function {self.text!r}")
            return tree
        raise LogicError(f"unexpected {value!r} in the function {self.text!r}")

    def _parse(self, least):
        left = self._operand()
        while self.position < len(self.tokens):
            kind, value = self.tokens[self.position]
            if kind != "symbol" or value not in BINARY or BINARY[value] < least:
                break
            self.position += 1
            right = self._parse(BINARY[value] + 1)
            left = ({"|": "or", "+": "or", "^": "xor", "&": "and", "*": "and"}[value], left, right)
        return left

    def pins(self):
        found = []

        def walk(tree):
            if tree[0] == "pin":
                if tree[1] not in found:
                    found.append(tree[1])
            elif tree[0] != "constant":
                for branch in tree[1:]:
                    walk(branch)

        walk(self.tree)
        return found

    def value(self, state):
        def walk(tree):
            kind = tree[0]
            if kind == "pin":
                if tree[1] not in state:
                    raise LogicError(f"the function {self.text!r} needs pin {tree[1]}")
                return int(bool(state[tree[1]]))
            if kind == "constant":
                return tree[1]
            if kind == "not":
                return 1 - walk(tree[1])
            left, right = walk(tree[1]), walk(tree[2])
            return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]

        return walk(self.tree)

    def render(self, style):
        """The function in 'liberty' or 'verilog' syntax, fully parenthesised"""
        symbols = {"liberty": {"not": "!", "and": "&", "or": "|", "xor": "^"},
                   "verilog": {"not": "~", "and": "&", "or": "|", "xor": "^"}}[style]

        def walk(tree):
            kind = tree[0]
            if kind == "pin":
                return tree[1]
            if kind == "constant":
                return str(tree[1]) if style == "liberty" else f"1'b{tree[1]}"
            if kind == "not":
                return symbols["not"] + walk(tree[1])
            return f"({walk(tree[1])} {symbols[kind]} {walk(tree[2])})"

        text = walk(self.tree)
        return text[1:-1] if text.startswith("(") and self._outer_pair(text) else text

    @staticmethod
    def _outer_pair(text):
        depth = 0
        for index, char in enumerate(text):
            depth += {"(": 1, ")": -1}.get(char, 0)
            if depth == 0 and index < len(text) - 1:
                return False
        return True


def states(pins):
    """Every assignment of 0 and 1 to pins, in counting order with the first pin as bit 0"""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, reversed(bits)))


def minterm(state, style="liberty"):
    """A product naming every pin of state, such as A0&!A1"""
    bar = "!" if style == "liberty" else "~"
    joint = "&"
    return joint.join(pin if value else bar + pin for pin, value in state.items())
