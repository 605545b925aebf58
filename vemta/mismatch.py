import re
from dataclasses import dataclass, field

import numpy
from scipy.stats import truncnorm

TRUNCATION = 3.0
TRUNCATED_SIGMA = float(truncnorm.std(-TRUNCATION, TRUNCATION))

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
ELEMENTS = set("rclviegb")
DOT_CARDS = {".subckt", ".ends", ".param", ".include", ".lib", ".option", ".options", ".end"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"[ \t]\$.*$")
WORD = re.compile(r"[^\s=(){},'\"*+/-]+")
TOKEN = re.compile(r"(?:\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s{'\"])+")


class RewriteError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    subckt: str
    polarity: str
    width: float
    length: float
    dvth: str
    wfac: str
    dlen: str
    source: str
    line: int


@dataclass
class Statement:
    number: int
    body: str | None
    lines: list = field(default_factory=list)
    comments: list = field(default_factory=list)

    @property
    def where(self):
        return f"line {self.number}: {self.lines[0]!r}"


def draw(count, seed):
    generator = numpy.random.default_rng(seed)
    return truncnorm.rvs(-TRUNCATION, TRUNCATION, size=count, random_state=generator)


def si_value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    mantissa, suffix = match.groups()
    return float(mantissa) * SUFFIXES[suffix.lower()] if suffix else float(mantissa)


def statements(text):
    current = None
    pending = []
    for number, line in enumerate(text.splitlines(), start=1):
        body = INLINE_COMMENT.sub("", line).strip()
        if not body or body.startswith("*"):
            pending.append(Statement(number, None, [line]))
            continue
        if body.startswith("+"):
            if current is None:
                raise RewriteError(f"line {number}: {line!r}: continuation without a line to continue")
            # comment lines inside a continued card stay inside it
            current.comments += [comment.lines[0] for comment in pending]
            current.lines += [comment.lines[0] for comment in pending] + [line]
            current.body += " " + body[1:].strip()
            pending = []
            continue
        if current is not None:
            yield current
        yield from pending
        current = Statement(number, body, [line])
        pending = []
    if current is not None:
        yield current
    yield from pending


def split_instance(body):
    words = TOKEN.findall(re.sub(r"\s*=\s*", "=", body))
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    return positional, words[len(positional):]


def sizes(statement, options):
    values = {}
    for option in options:
        key, _, value = option.partition("=")
        if not value or key.lower() in values:
            raise RewriteError(f"{statement.where}: cannot read parameter '{option}'")
        values[key.lower()] = value

    result = {}
    for key in ("w", "l"):
        if key not in values:
            raise RewriteError(f"{statement.where}: transistor without {key}")
        try:
            result[key] = si_value(values[key])
        except ValueError as error:
            raise RewriteError(f"{statement.where}: {key}: {error}") from None
        if result[key] <= 0:
            raise RewriteError(f"{statement.where}: {key} must be positive")
    return result["w"], result["l"]


def safe_name(text):
    return re.sub(r"[^a-z0-9_]", "_", text.lower())


def rewrite(text, models=MODELS):
    polarities = {model.lower(): polarity for polarity, model in models.items()}
    parsed = list(statements(text))

    # a generated name that is already a word of the netlist is refused, which also refuses a second rewrite
    taken = set(WORD.findall(text.lower()))

    # find transistors
    stack = []
    transistors = []
    found = {}
    first_use = None
    for index, statement in enumerate(parsed):
        if statement.body is None:
            continue
        words = statement.body.split()
        keyword = words[0].lower()

        if keyword.startswith("."):
            if keyword not in DOT_CARDS:
                raise RewriteError(f"{statement.where}: unknown dot card {words[0]}")
            if keyword == ".subckt":
                if len(words) < 2:
                    raise RewriteError(f"{statement.where}: .subckt without a name")
                stack.append((words[1], index))
            elif keyword == ".ends":
                if not stack:
                    raise RewriteError(f"{statement.where}: .ends outside any .subckt")
                stack.pop()
            continue

        if keyword[0] in ELEMENTS:
            continue
        if keyword[0] != "x":
            raise RewriteError(f"{statement.where}: element type '{words[0][0]}' is not handled")

        positional, options = split_instance(statement.body)
        if not any(word.lower() in polarities for word in positional):
            continue
        if len(positional) != 6 or positional[-1].lower() not in polarities:
            raise RewriteError(f"{statement.where}: a transistor needs the four nodes d g s b before its model")
        width, length = sizes(statement, options)

        # names follow the definition, so every instance of a cell shares one draw
        subckt = stack[-1][0] if stack else "top"
        base = f"{safe_name(subckt)}_{safe_name(positional[0])}"
        names = [f"dvth_{base}", f"wfac_{base}", f"dlen_{base}", f"vdvth_{base}", f"gate_{base}"]
        if taken & set(names):
            raise RewriteError(f"{statement.where}: name {names[0]} or a sibling is already in use")
        taken |= set(names)

        transistor = Transistor(positional[0], subckt, polarities[positional[-1].lower()], width, length,
                                names[0], names[1], names[2], names[3], statement.number)
        transistors.append(transistor)
        found[index] = (transistor, names[4], positional, options)
        if first_use is None:
            first_use = stack[0][1] if stack else index

    if stack:
        name, index = stack[-1]
        raise RewriteError(f"{parsed[index].where}: .subckt {name} is never closed")

    # emit
    output = []
    for index, statement in enumerate(parsed):
        if index == first_use:
            output += [f".param {t.dvth}=0 {t.wfac}=1 {t.dlen}=0" for t in transistors]
        if index not in found:
            output += statement.lines
            continue
        transistor, gate, positional, options = found[index]
        outer = positional[2]
        output += statement.comments

        # a positive dvth raises abs(vth) of either polarity
        if transistor.polarity == "nmos":
            output.append(f"{transistor.source} {outer} {gate} {{{transistor.dvth}}}")
        else:
            output.append(f"{transistor.source} {gate} {outer} {{{transistor.dvth}}}")
        sized = {"w": f"w={{{transistor.width!r} * {transistor.wfac}}}",
                 "l": f"l={{{transistor.length!r} + {transistor.dlen}}}"}
        options = [sized.get(option.partition("=")[0].lower(), option) for option in options]
        remarks = [match.group().strip()[1:].strip() for line in statement.lines
                   if line not in statement.comments and (match := INLINE_COMMENT.search(line))]
        trailing = ["$ " + " ".join(remarks)] if remarks else []
        output.append(" ".join(positional[:2] + [gate] + positional[3:] + options + trailing))

    ending = "\n" if text.endswith("\n") else ""
    return "\n".join(output) + ending, transistors


def parameters(transistors, dvth, dbeta, dlength):
    """The .param line of every transistor, from gate offsets (V), relative beta changes and length changes (m)."""
    dvth = numpy.asarray(dvth, dtype=float)
    wfac = 1.0 + numpy.asarray(dbeta, dtype=float)
    dlen = numpy.asarray(dlength, dtype=float)
    for name, values in (("dvth", dvth), ("dbeta", wfac), ("dlength", dlen)):
        if values.shape != (len(transistors),):
            raise ValueError(f"{name} has shape {values.shape}, expected ({len(transistors)},)")
        if not numpy.all(numpy.isfinite(values)):
            raise ValueError(f"{name} holds a value that is not finite")
    if numpy.any(wfac <= 0):
        raise ValueError("a dbeta of -1 or less leaves no width")
    short = [t.name for t, change in zip(transistors, dlen) if t.length + change <= 0]
    if short:
        raise ValueError(f"the length change of {', '.join(short)} leaves no length")
    lines = [f".param {t.dvth}={v:.9g} {t.wfac}={f:.9g} {t.dlen}={d:.9g}"
             for t, v, f, d in zip(transistors, dvth, wfac, dlen)]
    return "\n".join(lines) + "\n"
