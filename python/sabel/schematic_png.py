"""Picture of a cell's schematic: python3 -m sabel.schematic_png CELL.sch OUT.png [XSCHEMRC]."""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

WIDTH = 1600
# a large sheet is drawn wider, at MIN_SCALE pixels a unit of xschem's SVG up to MAX_WIDTH,
# so that its labels stay as readable as on a small sheet
MIN_SCALE = 0.75
MAX_WIDTH = 5000
BORDER = 20
LINE_PX = 1.4
MARGIN = 400
TIMEOUT = 120
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:e-?\d+)?")


def sheet_records(text):
    """Split a .sch file into records of words, a braced group counting as one word."""
    records, words, word, depth, index = [], [], "", 0, 0
    while index < len(text):
        char = text[index]
        if char == "\\" and depth:
            word += text[index:index + 2]
            index += 2
            continue
        if char == "{":
            depth += 1
            if depth == 1:
                index += 1
                continue
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise RuntimeError("unbalanced braces in the schematic")
            if depth == 0:
                words.append(word)
                word = ""
                index += 1
                continue
        if depth == 0 and char in " \t\n":
            if word:
                words.append(word)
                word = ""
            if char == "\n" and words:
                records.append(words)
                words = []
        else:
            word += char
        index += 1
    if depth:
        raise RuntimeError("unbalanced braces in the schematic")
    if word:
        words.append(word)
    if words:
        records.append(words)
    return records


def sheet_area(schematic):
    """Generous area around everything on the sheet, texts by an estimate of their extent."""
    xs, ys = [], []
    for words in sheet_records(schematic.read_text()):
        kind = words[0]
        if kind == "C":
            xs.append(float(words[2]))
            ys.append(float(words[3]))
        elif kind in ("N", "L", "B") and len(words) >= 5:
            xs += [float(words[-5]), float(words[-3])]
            ys += [float(words[-4]), float(words[-2])]
        elif kind == "T":
            lines = words[1].split("\n")
            x, y, size = float(words[2]), float(words[3]), float(words[6])
            xs += [x, x + max(len(line) for line in lines) * size * 30]
            ys += [y, y + len(lines) * size * 55]
    if not xs:
        raise RuntimeError(f"{schematic}: nothing on the sheet")
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def xschem_svg(schematic, svg, rcfile):
    # zoom_full leaves out the sheet's own texts in a headless run, so the area is given
    x1, y1, x2, y2 = (round(value) for value in sheet_area(schematic))
    script = svg.with_suffix(".tcl")
    script.write_text(f"xschem print svg {{{svg}}} {x2 - x1} {y2 - y1} {x1} {y1} {x2} {y2}\n")
    command = ["xschem", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory; set dark_colorscheme 0",
               "--script", str(script), str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0 or not svg.is_file() or svg.stat().st_size == 0:
        raise RuntimeError(f"xschem wrote no SVG of {schematic} (exit {result.returncode}): "
                           f"{result.stderr.strip()}")
    return svg.read_text()


def style_of(element, classes):
    style = {}
    match = re.search(r'class="(l\d+)"', element)
    if match:
        if match.group(1) not in classes:
            raise RuntimeError(f"SVG uses undefined layer class {match.group(1)}")
        style.update(classes[match.group(1)])
    match = re.search(r'style="([^"]*)"', element)
    if match:
        style.update(parse_style(match.group(1)))
    match = re.search(r'\bfill="([^"]*)"', element)
    if match:
        style["fill"] = match.group(1)
    return style


def parse_style(body):
    pairs = (item.split(":", 1) for item in body.split(";") if ":" in item)
    return {key.strip(): value.strip() for key, value in pairs}


def mvg_string(text):
    text = text.replace("&lt;", "<").replace("&gt;", ">").replace("&quot;", '"')
    text = text.replace("&apos;", "'").replace("&amp;", "&")
    return text.replace("\\", "\\\\").replace("'", "\\'")


def svg_to_mvg(svg):
    """Translate xschem's SVG into ImageMagick draw commands, scaled to the picture's width.

    ImageMagick's own SVG reader draws nothing for an unfilled path (the arcs of gates and
    capacitors) and stops on xschem's class styles, so the few element kinds that xschem
    writes are drawn through MVG instead.
    """
    classes = {name: parse_style(body) for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", svg)}
    if not classes:
        raise RuntimeError("no layer styles in the SVG")
    shapes, xs, ys = [], [], []
    for element in re.findall(r"<(?:path|circle|text)\b.*?(?:/>|</text>)", svg, flags=re.S):
        style = style_of(element, classes)
        if element.startswith("<text"):
            place = re.search(r'translate\(([-\d.e]+),\s*([-\d.e]+)\)', element)
            size = re.search(r'font-size="([-\d.e]+)"', element)
            body = re.search(r">(.*)</text>", element, flags=re.S)
            if not (place and size and body):
                raise RuntimeError(f"unparsed SVG text: {element[:120]}")
            x, y, height = float(place.group(1)), float(place.group(2)), float(size.group(1))
            turn = re.search(r'rotate\(([-\d.e]+)\)', element)
            if "rotate" in element and not turn:
                raise RuntimeError(f"unparsed SVG text rotation: {element[:120]}")
            angle = float(turn.group(1)) if turn else 0.0
            length = len(body.group(1)) * height * 0.6
            if angle % 180:
                xs += [x - height, x + height]
                ys += [y - length, y + length]
            else:
                xs += [x, x + length]
                ys += [y - height, y + height * 0.3]
            shapes.append(("text", style, (x, y, height, body.group(1), angle)))
        elif element.startswith("<circle"):
            values = {key: float(value) for key, value in
                      re.findall(r'\b(cx|cy|r)="([-\d.e]+)"', element)}
            if len(values) != 3:
                raise RuntimeError(f"unparsed SVG circle: {element[:120]}")
            xs += [values["cx"] - values["r"], values["cx"] + values["r"]]
            ys += [values["cy"] - values["r"], values["cy"] + values["r"]]
            shapes.append(("circle", style, values))
        else:
            path = re.search(r'\bd="([^"]*)"', element)
            if not path:
                raise RuntimeError(f"unparsed SVG path: {element[:120]}")
            numbers = [float(value) for value in NUMBER.findall(path.group(1))]
            if " A" not in path.group(1):
                xs += numbers[0::2]
                ys += numbers[1::2]
            shapes.append(("path", style, path.group(1)))
    if not shapes:
        raise RuntimeError("the SVG holds no drawing")

    left, top, right, bottom = min(xs), min(ys), max(xs), max(ys)
    scale = (WIDTH - 2 * BORDER) / (right - left)
    if scale < MIN_SCALE:
        scale = min(MIN_SCALE, (MAX_WIDTH - 2 * BORDER) / (right - left))
    width = round((right - left) * scale) + 2 * BORDER
    height = round((bottom - top) * scale) + 2 * BORDER
    mvg = [f"viewbox 0 0 {width} {height}", "fill white", f"rectangle 0,0 {width},{height}",
           f"affine {scale},0,0,{scale},{BORDER - left * scale},{BORDER - top * scale}",
           "font 'DejaVu-Sans'", "stroke-linecap round", "stroke-linejoin round",
           f"stroke-width {LINE_PX / scale}"]
    for kind, style, shape in shapes:
        stroke = style.get("stroke", "none")
        fill = style.get("fill", "none")
        opacity = style.get("fill-opacity", "1")
        if kind == "text":
            x, y, size, body, angle = shape
            mvg += ["stroke none", "fill-opacity 1", f"fill '{fill}'", f"font-size {size}"]
            if angle:
                mvg += ["push graphic-context", f"translate {x},{y}", f"rotate {angle}",
                        f"text 0,0 '{mvg_string(body)}'", "pop graphic-context"]
            else:
                mvg.append(f"text {x},{y} '{mvg_string(body)}'")
            continue
        # fill-opacity after fill would make a fill of none opaque black
        mvg += [f"stroke '{stroke}'", f"fill-opacity {opacity}", f"fill '{fill}'"]
        if kind == "circle":
            x, y, radius = shape["cx"], shape["cy"], shape["r"]
            mvg.append(f"circle {x},{y} {x + radius},{y}")
        else:
            mvg.append(f"path '{shape}'")
    return "\n".join(mvg) + "\n"


def render(schematic, png, rcfile):
    schematic, png = Path(schematic), Path(png)
    if not schematic.is_file():
        raise FileNotFoundError(f"{schematic}: schematic not found")
    magick = shutil.which("magick")
    if not magick:
        raise RuntimeError("ImageMagick's magick command not found")
    with tempfile.TemporaryDirectory() as folder:
        svg = xschem_svg(schematic, Path(folder) / "sheet.svg", rcfile)
        drawing = Path(folder) / "sheet.mvg"
        drawing.write_text(svg_to_mvg(svg))
        command = [magick, "-limit", "thread", "2", f"mvg:{drawing}", "-alpha", "off",
                   "-depth", "8", "-colors", "64", "-strip", str(png)]
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0 or not png.is_file() or png.stat().st_size == 0:
        raise RuntimeError(f"ImageMagick wrote no {png} (exit {result.returncode}): "
                           f"{result.stderr.strip()}")


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: sabel.schematic_png CELL.sch OUT.png [XSCHEMRC]", file=sys.stderr)
        return 1
    rcfile = argv[2] if len(argv) == 3 else "xschemrc"
    try:
        render(argv[0], argv[1], rcfile)
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"sabel.schematic_png: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
