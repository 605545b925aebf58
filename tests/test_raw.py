import re
import subprocess

import numpy
import pytest
from spicelib import RawRead

from vemta.raw import RawError, read

DIVIDER = """divider
vin in 0 1
r1 in mid 1k
r2 mid 0 2k
.control
set filetype=binary
dc vin 0 1 0.25
write out.raw
.endc
.end
"""

LOWPASS = """lowpass
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1u
.control
set filetype=binary
ac dec 5 10 100k
write out.raw
.endc
.end
"""

APPENDED = """appended
vin in 0 dc 1 ac 1
r1 in mid 1k
r2 mid 0 2k
c1 mid 0 1u
.control
set filetype=binary
set appendwrite
op
write out.raw
alter r2 = 3k
op
write out.raw
ac dec 2 10 1k
write out.raw
.endc
.end
"""


def simulate(directory, deck):
    (directory / 'deck.sp').write_text(deck)
    run = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=directory,
                         capture_output=True, text=True, timeout=60)
    raw = directory / 'out.raw'
    assert run.returncode == 0 and raw.is_file(), run.stdout + run.stderr
    return raw


def assert_same(plot, reference):
    assert plot.name == reference.get_plot_name()
    assert [name for name, _ in plot.variables] == reference.get_trace_names()
    for name in reference.get_trace_names():
        expected = reference.get_wave(name)
        assert plot.data[name].dtype == expected.dtype
        numpy.testing.assert_array_equal(plot.data[name], expected)


@pytest.fixture(scope='module')
def divider(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp('divider'), DIVIDER)


@pytest.fixture(scope='module')
def appended(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp('appended'), APPENDED)


def edited(tmp_path, content):
    path = tmp_path / 'edited.raw'
    path.write_bytes(content)
    return path


# spicelib cross-checks

def test_dc_sweep(divider):
    [plot] = read(divider)

    assert (plot.title, plot.name, plot.flags) == ('divider', 'DC transfer characteristic', 'real')
    assert plot.date
    assert plot.variables == [('v(v-sweep)', 'voltage'), ('v(in)', 'voltage'),
                              ('v(mid)', 'voltage'), ('i(vin)', 'current')]
    assert_same(plot, RawRead(divider, verbose=False))

    numpy.testing.assert_allclose(plot.data['v(v-sweep)'], [0, 0.25, 0.5, 0.75, 1], rtol=1e-12)
    numpy.testing.assert_allclose(plot.data['v(mid)'], plot.data['v(in)'] * 2 / 3, rtol=1e-12)


def test_ac_analysis(tmp_path):
    raw = simulate(tmp_path, LOWPASS)
    [plot] = read(raw)

    assert (plot.name, plot.flags) == ('AC Analysis', 'complex')
    assert plot.variables[0] == ('frequency', 'frequency')
    assert all(values.dtype == numpy.complex128 for values in plot.data.values())
    assert_same(plot, RawRead(raw, verbose=False))

    # single pole at 1/(2 pi R C)
    omega = 2 * numpy.pi * plot.data['frequency'].real
    numpy.testing.assert_allclose(plot.data['v(out)'], 1 / (1 + 1j * omega * 1e3 * 1e-6), rtol=1e-9)


def test_appended_plots(appended):
    plots = read(appended)
    reference = RawRead(appended, verbose=False)

    assert [plot.name for plot in plots] == ['Operating Point', 'Operating Point', 'AC Analysis']
    assert reference.get_nr_plots() == len(plots)
    for plot, reference_plot in zip(plots, reference.plots):
        assert_same(plot, reference_plot)
    assert_same(plots[0], reference)

    # only r2 changed between the two operating points
    first, second, ac = plots
    assert first.data['v(in)'] == second.data['v(in)']
    numpy.testing.assert_allclose(first.data['v(mid)'], [2 / 3], rtol=1e-12)
    numpy.testing.assert_allclose(second.data['v(mid)'], [3 / 4], rtol=1e-12)
    assert (first.flags, ac.flags) == ('real', 'complex')
    assert ac.data['v(mid)'].dtype == numpy.complex128


# failures

def test_truncated(divider, tmp_path):
    path = edited(tmp_path, divider.read_bytes()[:-5])
    with pytest.raises(RawError, match=r"plot 1 \('DC transfer characteristic'\) truncated: "
                                       r"expected 160 data bytes, found 155"):
        read(path)


def test_truncated_inside_first_plot(appended, tmp_path):
    content = appended.read_bytes()
    data_start = content.index(b'Binary:\n') + len(b'Binary:\n')
    path = edited(tmp_path, content[:data_start + 10])
    with pytest.raises(RawError, match=r"plot 1 \('Operating Point'\) truncated: "
                                       r"expected 24 data bytes, found 10"):
        read(path)


def test_bytes_cut_from_first_plot(appended, tmp_path):
    content = appended.read_bytes()
    data_start = content.index(b'Binary:\n') + len(b'Binary:\n')
    path = edited(tmp_path, content[:data_start + 8] + content[data_start + 16:])
    with pytest.raises(RawError, match='after plot 1 .* not a plot header'):
        read(path)


@pytest.mark.parametrize('old, new, message', [
    (b'No. Points: 5', b'No. Points: abc', "unparsable 'No. Points:' value 'abc'"),
    (b'No. Variables: 4', b'No. Variables: 3', "'No. Variables: 3' disagrees with 4 variables listed"),
    (b'Flags: real', b'Flags: real padded', "unsupported 'Flags: real padded'"),
    (b'Plotname: DC transfer characteristic\n', b'', "missing 'Plotname:' line"),
    (b'Title: divider', b'Title: div\xe9der', 'non-ASCII bytes in header line 1'),
    (b'Binary:', b'Binary', "unparsable header line"),
])
def test_bad_header(divider, tmp_path, old, new, message):
    content = divider.read_bytes()
    assert old in content
    path = edited(tmp_path, content.replace(old, new, 1))
    with pytest.raises(RawError, match=re.escape(message)):
        read(path)


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match='absent.raw: cannot open'):
        read(tmp_path / 'absent.raw')


def test_empty_file(tmp_path):
    with pytest.raises(RawError, match='file is empty'):
        read(edited(tmp_path, b''))


def test_ascii_file(tmp_path):
    raw = simulate(tmp_path, DIVIDER.replace('filetype=binary', 'filetype=ascii'))
    with pytest.raises(RawError, match='ASCII raw files .* not supported'):
        read(raw)


def test_trailing_garbage(divider, tmp_path):
    path = edited(tmp_path, divider.read_bytes() + b'garbage\n')
    with pytest.raises(RawError, match='8 bytes after plot 1 at byte .* not a plot header'):
        read(path)
