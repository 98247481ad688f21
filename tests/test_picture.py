import struct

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
