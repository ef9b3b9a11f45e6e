"""Reading and writing Liberty text."""

import math
import re


class LibertyError(Exception):
    pass


class Group:
    """A Liberty group such as cell ("X") { ... }, with simple and complex attributes and subgroups."""

    def __init__(self, kind, args=(), line=0):
        self.kind = kind
        self.args = list(args)
        self.line = line
        self.simple = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            where = f'{kind} ("{name}")' if name else kind
            raise LibertyError(f"line {self.line}: {self.kind} has {len(found)} {where} groups, not one")
        return found[0]

    def table(self, kind):
        """The index_1, index_2 and values of a table subgroup, as lists of floats."""
        group = self.one(kind)
        try:
            index_1 = _numbers(group.complex["index_1"][0])
            index_2 = _numbers(group.complex["index_2"][0]) if "index_2" in group.complex else None
            rows = [_numbers(row) for row in group.complex["values"]]
        except KeyError as missing:
            raise LibertyError(f"line {group.line}: {kind} has no {missing.args[0]}") from None
        width, height = (len(index_2), len(index_1)) if index_2 is not None else (len(index_1), 1)
        if not width or len(rows) != height or any(len(row) != width for row in rows):
            raise LibertyError(f"line {group.line}: {kind} values do not fit its indexes")
        for index in (index_1, index_2 or []):
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise LibertyError(f"line {group.line}: {kind} has an index that does not rise")
        return index_1, index_2, rows


def _numbers(text):
    try:
        found = [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text!r}") from None
    if not all(math.isfinite(value) for value in found):
        raise LibertyError(f"not a list of finite numbers: {text!r}")
    return found


TOKEN = re.compile(r'\s+|/\*.*?\*/|\\[ \t\r]*\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def parse(text):
    """The top-level library group of a Liberty file."""
    tokens, line = [], 1
    position = 0
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found:
            raise LibertyError(f"line {line}: unreadable text {text[position:position + 20]!r}")
        word = found.group(0)
        if not (word.isspace() or word.startswith("/*") or (word.startswith("\\") and word.endswith("\n"))):
            tokens.append((word, line))
        line += word.count("\n")
        position = found.end()
    root = Group("file")
    stack, index = [root], 0

    def take(expected=None):
        nonlocal index
        if index >= len(tokens):
            raise LibertyError(f"line {line}: the file ends inside {stack[-1].kind}")
        word, at = tokens[index]
        if expected and word != expected:
            raise LibertyError(f"line {at}: expected {expected!r}, found {word!r}")
        index += 1
        return word, at

    while index < len(tokens):
        word, at = take()
        if word == "}":
            if len(stack) == 1:
                raise LibertyError(f"line {at}: an unmatched closing brace")
            stack.pop()
            if index < len(tokens) and tokens[index][0] == ";":
                index += 1
            continue
        if word in "{}();:,":
            raise LibertyError(f"line {at}: unexpected {word!r}")
        following, _ = take()
        if following == ":":
            value, _ = take()
            take(";")
            stack[-1].simple[word] = value.strip('"')
        elif following == "(":
            args = []
            while True:
                item, item_at = take()
                if item == ")":
                    break
                if item == ",":
                    continue
                if item in "{}();:":
                    raise LibertyError(f"line {item_at}: unexpected {item!r} in the arguments of {word}")
                args.append(item.strip('"'))
            if index < len(tokens) and tokens[index][0] == "{":
                index += 1
                group = Group(word, args, at)
                stack[-1].groups.append(group)
                stack.append(group)
            else:
                take(";")
                if word == "values":
                    stack[-1].complex.setdefault(word, []).extend(args)
                else:
                    stack[-1].complex.setdefault(word, []).append(", ".join(args))
        else:
            raise LibertyError(f"line {at}: {word} is followed by {following!r}")
    if len(stack) != 1:
        raise LibertyError(f"the file ends inside {stack[-1].kind}")
    libraries = root.find("library")
    if len(libraries) != 1:
        raise LibertyError(f"{len(libraries)} library groups, not one")
    if root.simple or root.complex or len(root.groups) != 1:
        raise LibertyError("the file holds more than its library group")
    return libraries[0]


def number(value):
    if not math.isfinite(value):
        raise LibertyError(f"{value} is not a number that Liberty can hold")
    return f"{value:.6g}" if abs(value) >= 1e-4 or value == 0 else f"{value:.4e}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(kind, template, index_1, index_2, values, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} (\"{template}\") {{", f"{pad}  index_1 ({row(index_1)});"]
    if index_2 is not None:
        lines.append(f"{pad}  index_2 ({row(index_2)});")
        body = (",  \\\n" + pad + "          ").join(row(line) for line in values)
    else:
        body = row(values)
    lines += [f"{pad}  values ({body});", f"{pad}}}"]
    return lines
