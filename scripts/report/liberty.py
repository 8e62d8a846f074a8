"""Liberty files read into their groups and attributes, whatever their layout."""

SEPARATORS = "(){}:;,"
SPACE = " \t\r\f\v"


class LibertyError(Exception):
    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}")
        self.path = path
        self.line = line


class Group:
    def __init__(self, kind, arguments, line):
        self.kind = kind
        self.arguments = arguments
        self.line = line
        self.simple = {}
        self.complex = {}
        self.groups = []

    def attribute(self, name):
        found = self.simple.get(name)
        return None if found is None else found[0]

    def subgroups(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or name in group.arguments)]


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line


def continuation(text, start):
    """Position after a backslash that ends its line, or None where the backslash does not."""
    end = start + 1
    while end < len(text) and text[end] in SPACE:
        end += 1
    if end < len(text) and text[end] == "\n":
        return end + 1
    return None


def tokens(text, path):
    position, line = 0, 1
    while position < len(text):
        char = text[position]
        if char == "\n":
            line += 1
            position += 1
        elif char in SPACE:
            position += 1
        elif char == "\\":
            after = continuation(text, position)
            if after is None:
                raise LibertyError(path, line, "a backslash that does not end its line")
            line += 1
            position = after
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(path, line, "a comment that is never closed")
            line += text.count("\n", position, end)
            position = end + 2
        elif char == '"':
            start = line
            position += 1
            parts = []
            while True:
                if position >= len(text) or text[position] == "\n":
                    raise LibertyError(path, start, "a string that does not end on its line")
                char = text[position]
                if char == '"':
                    position += 1
                    break
                if char == "\\":
                    after = continuation(text, position)
                    if after is not None:
                        line += 1
                        position = after
                        continue
                    parts.append(text[position:position + 2])
                    position += 2
                    continue
                parts.append(char)
                position += 1
            yield Token("string", "".join(parts), start)
        elif char in SEPARATORS:
            yield Token(char, char, line)
            position += 1
        else:
            end = position
            while (end < len(text) and text[end] not in SEPARATORS + SPACE + '\n"\\'
                   and not text.startswith("/*", end)):
                end += 1
            yield Token("word", text[position:end], line)
            position = end


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = list(tokens(text, path))
        self.position = 0
        self.last_line = text.count("\n") + 1

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def next(self, expected):
        token = self.peek()
        if token is None:
            raise LibertyError(self.path, self.last_line, f"the file ends where {expected} should follow")
        self.position += 1
        return token

    def value(self, after):
        token = self.next(f"a value after {after}")
        if token.kind not in ("word", "string"):
            raise LibertyError(self.path, token.line, f"'{token.text}' where a value of {after} should be")
        return token.text

    def skip_semicolon(self):
        token = self.peek()
        if token is not None and token.kind == ";":
            self.position += 1

    def arguments(self, name):
        values = []
        while True:
            token = self.peek()
            if token is not None and token.kind == ")" and not values:
                self.position += 1
                return values
            values.append(self.value(f"{name} ("))
            token = self.next(f"',' or ')' in {name} (")
            if token.kind == ")":
                return values
            if token.kind != ",":
                raise LibertyError(self.path, token.line, f"'{token.text}' where ',' or ')' in {name} ( should be")

    def statement(self, parent):
        token = self.next("a statement")
        if token.kind != "word":
            raise LibertyError(self.path, token.line, f"'{token.text}' where a statement should start")
        name, line = token.text, token.line
        token = self.next(f"':' or '(' after {name}")
        if token.kind == ":":
            if name in parent.simple:
                raise LibertyError(self.path, line, f"{name} is given twice in {parent.kind}, "
                                                    f"first at line {parent.simple[name][1]}")
            parent.simple[name] = (self.value(f"{name} :"), line)
            self.skip_semicolon()
        elif token.kind == "(":
            arguments = self.arguments(name)
            following = self.peek()
            if following is not None and following.kind == "{":
                self.position += 1
                group = Group(name, arguments, line)
                self.body(group)
                parent.groups.append(group)
            else:
                parent.complex.setdefault(name, []).append((arguments, line))
                self.skip_semicolon()
        else:
            raise LibertyError(self.path, token.line, f"'{token.text}' where ':' or '(' after {name} should be")

    def body(self, group):
        while True:
            token = self.peek()
            if token is None:
                raise LibertyError(self.path, group.line, f"{group.kind} group opened here is still open where the "
                                                          f"file ends at line {self.last_line}")
            if token.kind == "}":
                self.position += 1
                return
            self.statement(group)

    def library(self):
        top = Group("file", [], 1)
        while self.peek() is not None:
            if self.peek().kind == "}":
                raise LibertyError(self.path, self.peek().line, "'}' that closes no group")
            self.statement(top)
        libraries = top.subgroups("library")
        if len(libraries) != 1 or top.simple or top.complex or len(top.groups) != 1:
            raise LibertyError(self.path, 1, "the file does not hold exactly one library group")
        return libraries[0]


def parse(text, path):
    return Parser(text, path).library()


def read(path):
    """The library group of a Liberty file. Raises OSError or LibertyError."""
    with open(path) as file:
        return parse(file.read(), path)


def numbers(group, name, path):
    found = group.complex.get(name)
    if found is None:
        return None
    if len(found) != 1:
        raise LibertyError(path, found[1][1], f"{name} is given twice in {group.kind}")
    arguments, line = found[0]
    rows = []
    for argument in arguments:
        try:
            rows.append([float(item) for item in argument.replace(",", " ").split()])
        except ValueError:
            raise LibertyError(path, line, f"{name} holds '{argument}', which is not a list of numbers") from None
    return rows, line


def table(group, library, path):
    """Index values and values of a lookup table group, the index taken from its template where the group
    gives none. Values are listed row by row along index_1."""
    templates = library.subgroups("lu_table_template", group.arguments[0]) if group.arguments else []
    indexes = []
    for name in ("index_1", "index_2"):
        found = numbers(group, name, path)
        if found is None and templates:
            found = numbers(templates[0], name, path)
        indexes.append(None if found is None else [x for row in found[0] for x in row])
    index1, index2 = indexes
    found = numbers(group, "values", path)
    if index1 is None or found is None:
        raise LibertyError(path, group.line, f"{group.kind} has no index_1 or no values")
    rows, line = found
    shape = [len(index2)] * len(index1) if index2 is not None else [len(index1)]
    if [len(row) for row in rows] != shape:
        raise LibertyError(path, line, f"{group.kind} has rows of {[len(row) for row in rows]} values "
                                       f"where its index asks for {shape}")
    return index1, index2 or [], [x for row in rows for x in row]
