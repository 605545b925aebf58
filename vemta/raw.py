from dataclasses import dataclass
from pathlib import Path

import numpy


class RawError(Exception):
    pass


@dataclass
class Plot:
    title: str
    date: str
    name: str
    flags: str
    variables: list[tuple[str, str]]
    data: dict[str, numpy.ndarray]


REQUIRED_KEYS = ('Title', 'Date', 'Plotname', 'Flags', 'No. Variables', 'No. Points', 'Variables')

# display hints that other simulators add; none of them changes the data layout
NEUTRAL_FLAGS = {'forward', 'log', 'linear'}


def read(path) -> list[Plot]:
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawError(f'{path}: cannot open: {error.strerror}') from None
    if not content:
        raise RawError(f'{path}: file is empty')

    plots = []
    offset = 0
    while offset < len(content):
        if plots and not content.startswith(b'Title:', offset):
            raise RawError(f'{path}: {len(content) - offset} bytes after plot {len(plots)} '
                           f'at byte {offset} are not a plot header')
        plot, offset = _read_plot(content, offset, path, len(plots) + 1)
        plots.append(plot)
    return plots


def _read_plot(content, offset, path, number):
    prefix = f'{path}: plot {number}'
    fields, variable_lines, offset = _read_header(content, offset, prefix)

    for key in REQUIRED_KEYS:
        if key not in fields:
            raise RawError(f"{prefix}: missing '{key}:' line in header")
    variable_count = _count(fields, 'No. Variables', prefix)
    point_count = _count(fields, 'No. Points', prefix)
    name = fields['Plotname']

    # flags
    flags = fields['Flags']
    words = flags.lower().split()
    kinds = [word for word in words if word in ('real', 'complex')]
    unknown = [word for word in words if word not in ('real', 'complex') and word not in NEUTRAL_FLAGS]
    if len(kinds) != 1 or unknown:
        raise RawError(f"{prefix}: unsupported 'Flags: {flags}'")
    is_complex = kinds[0] == 'complex'

    # variables
    if variable_count == 0:
        raise RawError(f'{prefix}: no variables')
    if len(variable_lines) != variable_count:
        raise RawError(f"{prefix}: 'No. Variables: {variable_count}' disagrees with "
                       f"{len(variable_lines)} variables listed")
    variables = []
    for index, line in enumerate(variable_lines):
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawError(f'{prefix}: unparsable variable line {line.strip()!r}')
        variables.append((parts[1], parts[2]))
    names = [variable for variable, _ in variables]
    if len(set(names)) != len(names):
        raise RawError(f'{prefix}: duplicate variable names')

    # data
    dtype = numpy.dtype('<c16' if is_complex else '<f8')
    value_count = point_count * variable_count
    expected = value_count * dtype.itemsize
    found = len(content) - offset
    if found < expected:
        raise RawError(f"{prefix} ('{name}') truncated: expected {expected} data bytes, found {found}")
    table = numpy.frombuffer(content, dtype=dtype, count=value_count, offset=offset)
    table = table.reshape(point_count, variable_count)
    native = numpy.complex128 if is_complex else numpy.float64
    data = {variable: table[:, i].astype(native) for i, variable in enumerate(names)}

    plot = Plot(title=fields['Title'], date=fields['Date'], name=name, flags=flags,
                variables=variables, data=data)
    return plot, offset + expected


def _read_header(content, offset, prefix):
    fields = {}
    variable_lines = []
    in_variables = False
    line_number = 0
    while True:
        end = content.find(b'\n', offset)
        if end < 0:
            raise RawError(f"{prefix}: header ends without a 'Binary:' line")
        raw_line = content[offset:end]
        offset = end + 1
        line_number += 1

        # decode
        try:
            line = raw_line.decode('ascii').removesuffix('\r')
        except UnicodeDecodeError:
            raise RawError(f'{prefix}: non-ASCII bytes in header line {line_number}') from None
        if not line.replace('\t', ' ').isprintable():
            raise RawError(f'{prefix}: control characters in header line {line_number}')
        if line_number == 1 and not line.startswith('Title:'):
            raise RawError(f"{prefix}: header does not start with 'Title:' but {line[:40]!r}")

        # variable lines
        if line[:1].isspace():
            if not in_variables:
                raise RawError(f'{prefix}: indented header line {line_number} outside the Variables list')
            variable_lines.append(line)
            continue
        in_variables = False

        # keyed lines
        key, colon, value = line.partition(':')
        if not colon or not key:
            raise RawError(f'{prefix}: unparsable header line {line_number} {line[:40]!r}')
        if key == 'Binary':
            return fields, variable_lines, offset
        if key == 'Values':
            raise RawError(f"{prefix}: ASCII raw files ('Values:') are not supported, write them with filetype=binary")
        if key in fields:
            raise RawError(f"{prefix}: repeated '{key}:' line in header")
        fields[key] = value.strip()
        in_variables = key == 'Variables'


def _count(fields, key, prefix):
    value = fields[key]
    if not value.isdigit():
        raise RawError(f"{prefix}: unparsable '{key}:' value {value!r}")
    return int(value)
