import numpy
import pytest

from vemta import mismatch, raw, spice

CELLS = """* cells under test
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
C0 Y VSS 1.2f $ wire load
.ends

.subckt keeper Y EN VDD VSS
* weak pull-down
XN1 Y EN VSS VSS sg13_lv_nmos
+ w=0.5u l=0.13u ng=1 m=1
.ends
"""

CELLS_DECK = """* rewritten cells
{library}
{cells}
{sample}
vsupply vdd 0 1.2
vin in 0 0.3
ven en 0 0.2
x1 out in vdd 0 sg13g2_inv_1
x2 out en vdd 0 keeper
.control
set num_threads=1
set filetype=binary
op
write out.raw
.endc
.end
"""

PAIR = """* one nmos and one pmos in saturation
vsupply vdd 0 1.2
vgn gn 0 0.6
egp gp 0 vdd gn 1
vdn dn 0 1.2
vdp dp 0 0
XN1 dn gn 0 0 sg13_lv_nmos w=1u l=0.13u
XP1 dp gp vdd vdd sg13_lv_pmos w=1u l=0.13u
"""

LENGTH_DECK = """* length change against the plain netlist
{library}
{pair}
.control
set num_threads=1
set filetype=binary
set appendwrite
dc vgn 0 1.2 0.01
write out.raw
{longer}
.endc
.end
"""

LONGER = """{steps}
reset
dc vgn 0 1.2 0.01
write out.raw"""

PAIR_DECK = """* mismatch polarity check
{library}
{pair}
.control
set num_threads=1
set filetype=binary
set appendwrite
dc vgn 0.5 1.2 0.005
write out.raw
{shifted}
reset
dc vgn 0.5 1.2 0.005
write out.raw
{nominal}
{wider}
reset
dc vgn 0.5 1.2 0.005
write out.raw
.endc
.end
"""


def test_every_transistor_gets_one_source_one_width_and_one_length(kit, tmp_path):
    text, transistors = mismatch.rewrite(CELLS)
    lines = text.splitlines()

    assert [(t.subckt, t.name, t.polarity) for t in transistors] == [
        ("sg13g2_inv_1", "XN0", "nmos"), ("sg13g2_inv_1", "XP0", "pmos"), ("keeper", "XN1", "nmos")]
    assert transistors[0].dvth == "dvth_sg13g2_inv_1_xn0" and transistors[0].wfac == "wfac_sg13g2_inv_1_xn0"
    assert transistors[0].dlen == "dlen_sg13g2_inv_1_xn0"
    assert transistors[2].width == pytest.approx(0.5e-6) and transistors[2].length == pytest.approx(0.13e-6)
    names = [name for t in transistors for name in (t.dvth, t.wfac, t.dlen, t.source)]
    assert len(set(names)) == len(names)

    for t in transistors:
        assert sum(line.startswith(f"{t.source} ") for line in lines) == 1
        assert sum(f"w={{{t.width!r} * {t.wfac}}}" in line for line in lines) == 1
        assert sum(f"l={{{t.length!r} + {t.dlen}}}" in line for line in lines) == 1
        assert sum(line == f".param {t.dvth}=0 {t.wfac}=1 {t.dlen}=0" for line in lines) == 1
    assert ("XN0 Y gate_sg13g2_inv_1_xn0 VSS VSS sg13_lv_nmos w={7.4e-07 * wfac_sg13g2_inv_1_xn0} "
            "l={1.3e-07 + dlen_sg13g2_inv_1_xn0} ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1") in lines
    assert "XN1 Y gate_keeper_xn1 VSS VSS sg13_lv_nmos w={5e-07 * wfac_keeper_xn1} l={1.3e-07 + dlen_keeper_xn1} " \
           "ng=1 m=1" in lines

    added = (".param", "vdvth_", "XN", "XP")
    assert [line for line in lines if not line.startswith(added)] == [
        line for line in CELLS.splitlines() if not line.startswith(("XN", "XP", "+"))]

    # the sample's .param lines come after the defaults and override them
    shifts = numpy.array([0.01, 0.02, 0.03])
    sample = mismatch.parameters(transistors, shifts, numpy.zeros(3), numpy.zeros(3))
    deck = CELLS_DECK.format(library=kit.library_line(kit.nominal), cells=text, sample=sample)
    path, _ = spice.simulate(deck, tmp_path, kit)
    data = raw.read(path)[0].data
    assert data["v(x1.gate_sg13g2_inv_1_xn0)"][0] == pytest.approx(0.3 - 0.01, abs=1e-9)
    assert data["v(x1.gate_sg13g2_inv_1_xp0)"][0] == pytest.approx(0.3 + 0.02, abs=1e-9)
    assert data["v(x2.gate_keeper_xn1)"][0] == pytest.approx(0.2 - 0.03, abs=1e-9)


def at(plot, gate):
    index = numpy.flatnonzero(numpy.isclose(plot.data["v(v-sweep)"], gate, atol=1e-6))
    assert index.size == 1, f"sweep has no single point at {gate} V"
    return {polarity: abs(plot.data[vector][index[0]]) for polarity, vector in (("nmos", "i(vdn)"), ("pmos", "i(vdp)"))}


def test_threshold_and_width_shift_sign_against_hand_values(kit, tmp_path):
    text, transistors = mismatch.rewrite(PAIR)
    shifted = [f"alterparam {t.dvth}=0.01" for t in transistors]
    nominal = [f"alterparam {t.dvth}=0" for t in transistors]
    wider = [f"alterparam {t.wfac}=1.02" for t in transistors]
    deck = PAIR_DECK.format(library=kit.library_line(kit.nominal), pair=text, shifted="\n".join(shifted),
                            nominal="\n".join(nominal), wider="\n".join(wider))
    path, _ = spice.simulate(deck, tmp_path, kit)
    plots = raw.read(path)
    assert len(plots) == 3

    # gm by central difference on the nominal device, abs(vgs) for both polarities
    below, middle, above = (at(plots[0], gate) for gate in (0.595, 0.6, 0.605))
    shifted = at(plots[1], 0.6)
    for polarity in ("nmos", "pmos"):
        gm = (above[polarity] - below[polarity]) / 0.01
        expected = -gm * 0.01
        assert expected < 0
        assert shifted[polarity] - middle[polarity] == pytest.approx(expected, rel=0.10), polarity

    # the width step is read with the gate fully on, where the narrow-width shift of vth adds least
    nominal, wider = at(plots[0], 1.2), at(plots[2], 1.2)
    for polarity in ("nmos", "pmos"):
        assert wider[polarity] / nominal[polarity] - 1 == pytest.approx(0.02, abs=0.003), polarity


def sweep(deck, folder, kit):
    path, _ = spice.simulate(deck, folder, kit)
    return [{polarity: numpy.abs(plot.data[vector]) for polarity, vector in (("nmos", "i(vdn)"), ("pmos", "i(vdp)"))}
            for plot in raw.read(path)]


def test_length_change_of_zero_leaves_the_currents_and_a_longer_device_carries_less(kit, tmp_path):
    text, transistors = mismatch.rewrite(PAIR)
    library = kit.library_line(kit.nominal)
    plain = LENGTH_DECK.format(library=library, pair=PAIR, longer="")
    longer = LENGTH_DECK.format(library=library, pair=PAIR.replace("l=0.13u", "l=0.135u"), longer="")
    steps = "\n".join(f"alterparam {t.dlen}=5e-9" for t in transistors)
    rewritten = LENGTH_DECK.format(library=library, pair=text, longer=LONGER.format(steps=steps))
    [nominal], [drawn_longer], [default, stepped] = (sweep(deck, tmp_path / name, kit) for name, deck in
                                                     (("plain", plain), ("longer", longer), ("rewritten", rewritten)))

    for polarity in ("nmos", "pmos"):
        # all three parameters at their defaults, against the plain netlist
        assert numpy.allclose(default[polarity], nominal[polarity], rtol=1e-9, atol=0), polarity
        # dlen of 5 nm gives the currents of a device drawn 5 nm longer
        assert numpy.allclose(stepped[polarity], drawn_longer[polarity], rtol=1e-6, atol=1e-12), polarity

    # with the gate fully on both carry less; the 0.13 um nmos has a reverse short-channel effect, so below about
    # 1 V of gate drive the longer one carries more (+5 % at 0.6 V), and only the pmos is lower at every gate voltage
    assert stepped["nmos"][-1] / nominal["nmos"][-1] - 1 < -0.002
    assert stepped["pmos"][-1] / nominal["pmos"][-1] - 1 < -0.03
    assert numpy.all(stepped["pmos"] < nominal["pmos"])


@pytest.mark.parametrize("line, message", [
    ("M1 d g s b nmos w=1u l=0.13u", "element type 'M'"),
    ("XN1 d g s b sg13_lv_nmos l=0.13u", "without w"),
    ("XN1 d g s b sg13_lv_nmos w=abc l=0.13u", "'abc' is not a number"),
    ("XN1 d g s sg13_lv_nmos w=1u l=0.13u", "four nodes"),
    (".model nch nmos", "unknown dot card"),
])
def test_unreadable_line_fails_with_its_number(line, message):
    text = f"* cell\n.subckt cell d g s b\n{line}\n.ends\n"
    with pytest.raises(mismatch.RewriteError, match=message) as caught:
        mismatch.rewrite(text)
    assert "line 3" in str(caught.value) and line in str(caught.value)


@pytest.mark.parametrize("taken", ["dvth_cell_xn1", "wfac_cell_xn1", "dlen_cell_xn1", "vdvth_cell_xn1",
                                   "gate_cell_xn1"])
def test_a_generated_name_in_use_fails(taken):
    text = f"* cell\n.subckt cell d g s b\n.param {taken}=0\nXN1 d g s b sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    with pytest.raises(mismatch.RewriteError, match="line 4: .* already in use"):
        mismatch.rewrite(text)


def test_truncated_draw():
    values = mismatch.draw(200000, 7)
    assert numpy.all(numpy.abs(values) <= mismatch.TRUNCATION)
    assert values.std() == pytest.approx(mismatch.TRUNCATED_SIGMA, rel=0.005)
    assert mismatch.TRUNCATED_SIGMA == pytest.approx(0.98658, abs=1e-5)
    assert numpy.array_equal(mismatch.draw(100, 7), mismatch.draw(100, 7))
    assert not numpy.array_equal(mismatch.draw(100, 7), mismatch.draw(100, 8))


def test_parameters_checks_its_arrays():
    _, transistors = mismatch.rewrite(PAIR)
    text = mismatch.parameters(transistors, [0.001, -0.002], [0.01, -0.01], [2e-9, -1.5e-9])
    assert text.splitlines() == [".param dvth_top_xn1=0.001 wfac_top_xn1=1.01 dlen_top_xn1=2e-09",
                                 ".param dvth_top_xp1=-0.002 wfac_top_xp1=0.99 dlen_top_xp1=-1.5e-09"]
    zero = [0.0, 0.0]
    for arrays in (([0.001], zero, zero), (zero, [0.01, 0.01, 0.01], zero), (zero, zero, [[1e-9, 1e-9]]),
                   (zero, zero, [1e-9])):
        with pytest.raises(ValueError, match="shape"):
            mismatch.parameters(transistors, *arrays)
    for arrays in (([0.001, numpy.nan], zero, zero), (zero, [numpy.inf, 0.0], zero), (zero, zero, [0.0, -numpy.inf]),
                   (zero, zero, [numpy.nan, 0.0])):
        with pytest.raises(ValueError, match="not finite"):
            mismatch.parameters(transistors, *arrays)
    with pytest.raises(ValueError, match="no width"):
        mismatch.parameters(transistors, zero, [0.0, -1.0], zero)
    for change in (-transistors[1].length, -0.2e-6):
        with pytest.raises(ValueError, match="XP1 leaves no length"):
            mismatch.parameters(transistors, zero, zero, [0.0, change])
    assert "dlen_top_xn1=-1.29e-07" in mismatch.parameters(transistors, zero, zero, [-0.129e-6, 0.0])
