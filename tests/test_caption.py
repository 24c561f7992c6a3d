import os
import sys

from PIL import Image

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import caption  # noqa: E402


def test_caption_adds_a_strip_of_text_under_the_picture():
    picture = Image.new("RGB", (200, 50), "red")
    out = caption.captioned(picture, "make test on commit 0000000")
    assert out.size == (200, 50 + caption.STRIP)
    assert out.getpixel((100, 25)) == (255, 0, 0)
    strip = out.crop((0, 50, 200, 50 + caption.STRIP))
    colours = strip.getcolors(maxcolors=1 << 16)
    assert any(colour != (255, 255, 255) for _, colour in colours)  # the text is drawn


def test_caption_shrinks_to_the_width_keeping_the_aspect():
    out = caption.captioned(Image.new("RGB", (1000, 500), "blue"), "x", width=500)
    assert out.size == (500, 250 + caption.STRIP)


def test_caption_fails_on_a_missing_picture(tmp_path, capsys):
    assert caption.main([str(tmp_path / "none.png"), str(tmp_path / "out.png"),
                         "--command", "make x"]) == 1
    assert not (tmp_path / "out.png").exists()
