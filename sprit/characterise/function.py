import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


# FUNCTION PARSER

def tokens(text):
    result = []
    for name, constant, symbol in TOKEN.findall(text.strip()):
        if name:
            result.append(("name", name))
        elif constant:
            result.append(("constant", int(constant)))
        elif symbol in "!'&*|+^()":
            result.append(("symbol", symbol))
        else:
            raise FunctionError(f"unexpected character {symbol!r} in {text!r}")
    return result


def parse_function(text, inputs):
    items = tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else (None, None)

    def take(*symbols):
        nonlocal position
        kind, value = peek()
        if kind == "symbol" and value in symbols:
            position += 1
            return value
        return None

    def binary(operators, operand, name):
        tree = operand()
        while take(*operators):
            tree = (name, tree, operand())
        return tree

    def primary():
        nonlocal position
        if take("!"):
            tree = ("not", primary())
        elif take("("):
            tree = disjunction()
            if not take(")"):
                raise FunctionError(f"missing ')' in {text!r}")
        else:
            kind, value = peek()
            if kind == "name":
                if value not in inputs:
                    raise FunctionError(f"{value!r} in {text!r} is not an input")
                tree = ("pin", value)
            elif kind == "constant":
                tree = ("constant", value)
            else:
                raise FunctionError(f"operand expected in {text!r}")
            position += 1
        while take("'"):
            tree = ("not", tree)
        return tree

    def conjunction():
        return binary("&*", primary, "and")

    def exclusive():
        return binary("^", conjunction, "xor")

    def disjunction():
        return binary("|+", exclusive, "or")

    if not items:
        raise FunctionError("empty function")
    tree = disjunction()
    if position != len(items):
        raise FunctionError(f"unexpected {items[position][1]!r} in {text!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def verilog(tree):
    """The function as a Verilog expression."""
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "not":
        inner = verilog(tree[1])
        return f"~({inner})" if tree[1][0] == "not" else f"~{inner}"
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({verilog(tree[1])} {operator} {verilog(tree[2])})"
