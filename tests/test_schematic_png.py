import pytest

from sabel import schematic_png

STYLE = """<style type="text/css">
.l4{
  fill: #229900;
  stroke: #229900;
  stroke-width: 0.4;
}
</style>
"""


def svg(body):
    return f'<svg width="100" height="100">\n{STYLE}{body}\n</svg>\n'


def test_records_keep_braced_groups_whole():
    text = ("C {lab_pin.sym} 10 20 0 1 {name=l1 lab=sum}\n"
            "T {two\nlines} -5 40 0 0 0.2 0.2 {}\nN 0 0 30 0 {}\n")
    records = schematic_png.sheet_records(text)
    assert records[0] == ["C", "lab_pin.sym", "10", "20", "0", "1", "name=l1 lab=sum"]
    assert records[1][1] == "two\nlines"
    assert records[2] == ["N", "0", "0", "30", "0", ""]


def test_unbalanced_braces_fail():
    with pytest.raises(RuntimeError):
        schematic_png.sheet_records("C {lab_pin.sym 10 20 0 0 {name=l1}\n")


def test_unfilled_arc_keeps_no_fill():
    mvg = schematic_png.svg_to_mvg(svg(
        '<path class="l4" d="M0 0L100 0"/>\n'
        '<path class="l4" style="fill:none;" d="M100 50 A50 50 0 0 0 0 50"/>'))
    lines = mvg.splitlines()
    arc = lines.index("path 'M100 50 A50 50 0 0 0 0 50'")
    assert lines[arc - 1] == "fill 'none'"
    assert lines[arc - 2].startswith("fill-opacity")


def test_drawing_is_scaled_to_the_width():
    mvg = schematic_png.svg_to_mvg(svg('<path class="l4" d="M10 10L110 60"/>'))
    width = schematic_png.WIDTH - 2 * schematic_png.BORDER
    assert f"affine {width / 100},0,0,{width / 100}," in mvg
    height = round(50 * width / 100) + 2 * schematic_png.BORDER
    assert f"viewbox 0 0 {schematic_png.WIDTH} {height}" in mvg


def test_text_is_escaped():
    mvg = schematic_png.svg_to_mvg(svg(
        '<text fill="#222222" font-size="6" transform="translate(5, 20)" >it&apos;s a &lt;b&gt;</text>'))
    assert "text 5.0,20.0 'it\\'s a <b>'" in mvg


def test_undefined_layer_fails():
    with pytest.raises(RuntimeError):
        schematic_png.svg_to_mvg(svg('<path class="l9" d="M0 0L10 10"/>'))


def test_garbled_text_fails():
    with pytest.raises(RuntimeError):
        schematic_png.svg_to_mvg(svg('<text fill="#222222" transform="translate(5, 20)" >x</text>'))


def test_empty_drawing_fails():
    with pytest.raises(RuntimeError):
        schematic_png.svg_to_mvg(svg(""))


def test_missing_schematic_fails(tmp_path):
    assert schematic_png.main([str(tmp_path / "nocell.sch"), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()


def test_rotated_text_turns_about_its_anchor():
    mvg = schematic_png.svg_to_mvg(svg(
        '<path class="l4" d="M0 0L40 40"/>'
        '<text fill="#0055ee" font-size="6" transform="translate(30, 20) rotate(270)" >vdda</text>'))
    assert "translate 30.0,20.0\nrotate 270.0\ntext 0,0 'vdda'" in mvg
    with pytest.raises(RuntimeError):
        schematic_png.svg_to_mvg(svg(
            '<text fill="#0055ee" font-size="6" transform="translate(30, 20) rotate(x)" >v</text>'))


def test_large_drawing_is_drawn_wider():
    # 4000 units at 1600 px would be 0.39 px a unit: drawn at MIN_SCALE instead
    mvg = schematic_png.svg_to_mvg(svg('<path class="l4" d="M0 0L4000 10"/>'))
    scale = schematic_png.MIN_SCALE
    assert f"affine {scale},0,0,{scale}," in mvg
    assert mvg.startswith(f"viewbox 0 0 {round(4000 * scale) + 2 * schematic_png.BORDER} ")
    # and no wider than MAX_WIDTH
    mvg = schematic_png.svg_to_mvg(svg('<path class="l4" d="M0 0L40000 10"/>'))
    assert mvg.startswith(f"viewbox 0 0 {schematic_png.MAX_WIDTH} ")
