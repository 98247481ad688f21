import struct
import zlib

import pytest

from sascia import picture


def test_svg_drawn_to_png(tmp_path):
    target = tmp_path / "square.png"
    assert picture.main(["tests/cases/square.svg", str(target), "40", "20"]) == 0
    data = target.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", data[16:24]) == (40, 20)


def test_missing_svg_fails(tmp_path):
    assert picture.main(["tests/cases/no_such.svg", str(tmp_path / "none.png"), "40", "20"]) == 1
    assert not (tmp_path / "none.png").exists()


def test_garbled_svg_fails(tmp_path):
    garbled = tmp_path / "garbled.svg"
    garbled.write_text("<svg xmlns='http://www.w3.org/2000/svg' width='40'")
    assert picture.main([str(garbled), str(tmp_path / "garbled.png"), "40", "20"]) == 1


def test_size_as_text_fails(tmp_path):
    assert picture.main(["tests/cases/square.svg", str(tmp_path / "square.png"), "forty", "20"]) == 1


def chunks(data):
    result, offset = {}, 8
    while offset < len(data):
        (length,) = struct.unpack(">I", data[offset:offset + 4])
        kind = data[offset + 4:offset + 8]
        result[kind] = result.get(kind, b"") + data[offset + 8:offset + 8 + length]
        offset += length + 12
    return result


def rows(data):
    """Palette indices of an 8-bit palette PNG written with filter 0 on every row."""
    found = chunks(data)
    width, height = struct.unpack(">II", found[b"IHDR"][:8])
    raw = zlib.decompress(found[b"IDAT"])
    assert all(raw[row * (width + 1)] == 0 for row in range(height))
    return [list(raw[row * (width + 1) + 1:(row + 1) * (width + 1)]) for row in range(height)]


def test_palette_holds_the_named_colours_and_their_blends(tmp_path):
    target = tmp_path / "square.png"
    assert picture.main(["tests/cases/square.svg", str(target), "40", "20"]) == 0
    found = chunks(target.read_bytes())
    assert found[b"IHDR"][8:10] == bytes([8, 3])
    colours = [tuple(found[b"PLTE"][index:index + 3]) for index in range(0, len(found[b"PLTE"]), 3)]
    assert colours[0] == (255, 255, 255) and (0x00, 0x55, 0xEE) in colours
    assert len(colours) == 1 + 3
    assert b"tIME" not in found and b"tEXt" not in found
    indices = rows(target.read_bytes())
    assert colours[indices[10][20]] == (0x00, 0x55, 0xEE) and colours[indices[0][0]] == (255, 255, 255)


def test_border_cuts_the_page_to_what_is_drawn(tmp_path):
    target = tmp_path / "square.png"
    assert picture.main(["tests/cases/square.svg", str(target), "40", "20", "--border", "3"]) == 0
    data = target.read_bytes()
    assert struct.unpack(">II", data[16:24]) == (26, 16)
    indices = rows(data)
    assert set(indices[0]) == set(indices[-1]) == {0} and set(indices[2]) == {0} and indices[3][3] != 0


def test_thin_print_lines_stay_visible(tmp_path):
    thin = tmp_path / "thin.svg"
    thin.write_text('<svg xmlns="http://www.w3.org/2000/svg" width="40" height="20"><style type="text/css">'
                    '.l1{ stroke: #0055ee; stroke-width: 0.2;}</style>'
                    '<path class="l1" d="M0 10.5L40 10.5"/></svg>')
    target = tmp_path / "thin.png"
    assert picture.main([str(thin), str(target), "40", "20"]) == 0
    found = chunks(target.read_bytes())
    colours = [tuple(found[b"PLTE"][index:index + 3]) for index in range(0, len(found[b"PLTE"]), 3)]
    assert colours[rows(target.read_bytes())[10][20]] == (0x00, 0x55, 0xEE)


@pytest.mark.parametrize("text, arguments", [
    ('<svg xmlns="http://www.w3.org/2000/svg" width="40" height="20"><rect width="9" height="9"/></svg>', []),
    ('<svg xmlns="http://www.w3.org/2000/svg" width="40" height="20">'
     '<rect width="40" height="20" fill="#ffffff"/></svg>', ["--border", "2"]),
])
def test_svg_without_a_colour_or_a_drawing_fails(tmp_path, text, arguments):
    source = tmp_path / "blank.svg"
    source.write_text(text)
    assert picture.main([str(source), str(tmp_path / "blank.png"), "40", "20", *arguments]) == 1
    assert not (tmp_path / "blank.png").exists()
