"""Command line: python -m sascia.picture SVG PNG WIDTH HEIGHT [--border PIXELS]

Draws an SVG (such as xschem's `print svg` of a schematic) into a PNG with the system's librsvg and cairo, which
need no display. The PNG holds a palette of the colours that the SVG names and their blends with the white page,
so it stays small, and with --border the page is cut to what is drawn and that many pixels of white around it.
"""

import argparse
import ctypes
import ctypes.util
import re
import struct
import sys
import zlib

import numpy

# xschem prints lines of about a third of a pixel, which would fade into the page
STROKE = 1.2

# blends of each named colour with the page, to keep the edges that librsvg smooths
BLENDS = (1, 2 / 3, 1 / 3)

WHITE = (255, 255, 255)


class GError(ctypes.Structure):
    _fields_ = [("domain", ctypes.c_uint32), ("code", ctypes.c_int), ("message", ctypes.c_char_p)]


class Rectangle(ctypes.Structure):
    _fields_ = [("x", ctypes.c_double), ("y", ctypes.c_double), ("width", ctypes.c_double),
                ("height", ctypes.c_double)]


def _library(name, soname):
    path = ctypes.util.find_library(name) or soname
    try:
        return ctypes.CDLL(path)
    except OSError as error:
        raise RuntimeError(f"no {name} library on this machine ({error})") from None


def _libraries():
    rsvg = _library("rsvg-2", "librsvg-2.so.2")
    cairo = _library("cairo", "libcairo.so.2")
    rsvg.rsvg_handle_new_from_data.restype = ctypes.c_void_p
    rsvg.rsvg_handle_new_from_data.argtypes = [ctypes.c_char_p, ctypes.c_size_t,
                                               ctypes.POINTER(ctypes.POINTER(GError))]
    rsvg.rsvg_handle_render_document.restype = ctypes.c_int
    rsvg.rsvg_handle_render_document.argtypes = [ctypes.c_void_p, ctypes.c_void_p, ctypes.POINTER(Rectangle),
                                                 ctypes.POINTER(ctypes.POINTER(GError))]
    rsvg.g_object_unref.argtypes = [ctypes.c_void_p]
    cairo.cairo_image_surface_create.restype = ctypes.c_void_p
    cairo.cairo_image_surface_create.argtypes = [ctypes.c_int, ctypes.c_int, ctypes.c_int]
    cairo.cairo_create.restype = ctypes.c_void_p
    cairo.cairo_create.argtypes = [ctypes.c_void_p]
    cairo.cairo_set_source_rgb.argtypes = [ctypes.c_void_p, ctypes.c_double, ctypes.c_double, ctypes.c_double]
    cairo.cairo_image_surface_get_data.restype = ctypes.c_void_p
    cairo.cairo_image_surface_get_data.argtypes = [ctypes.c_void_p]
    cairo.cairo_image_surface_get_stride.restype = ctypes.c_int
    cairo.cairo_image_surface_get_stride.argtypes = [ctypes.c_void_p]
    for function in ("cairo_paint", "cairo_destroy", "cairo_surface_flush", "cairo_surface_destroy"):
        getattr(cairo, function).argtypes = [ctypes.c_void_p]
    return rsvg, cairo


def _reason(error):
    return error.contents.message.decode() if error else "no reason given"


def draw(text, width, height):
    """The page of an SVG text drawn at width by height pixels, as rows of 0xRRGGBB."""
    rsvg, cairo = _libraries()
    data = text.encode()
    error = ctypes.POINTER(GError)()
    handle = rsvg.rsvg_handle_new_from_data(data, len(data), ctypes.byref(error))
    if not handle:
        raise RuntimeError(f"librsvg cannot read the SVG: {_reason(error)}")

    # cairo format 1 is RGB24, an opaque page, painted white first
    surface = cairo.cairo_image_surface_create(1, width, height)
    context = cairo.cairo_create(surface)
    try:
        cairo.cairo_set_source_rgb(context, 1, 1, 1)
        cairo.cairo_paint(context)
        if not rsvg.rsvg_handle_render_document(handle, context, ctypes.byref(Rectangle(0, 0, width, height)),
                                                ctypes.byref(error)):
            raise RuntimeError(f"librsvg cannot draw the SVG: {_reason(error)}")
        cairo.cairo_surface_flush(surface)
        stride = cairo.cairo_image_surface_get_stride(surface)
        address = cairo.cairo_image_surface_get_data(surface)
        if not address:
            raise RuntimeError(f"cairo has no page of {width} by {height} pixels")
        buffer = (ctypes.c_uint8 * (stride * height)).from_address(address)
        pixels = numpy.frombuffer(buffer, dtype="<u4").reshape(height, stride // 4)[:, :width] & 0xFFFFFF
        return pixels.copy()
    finally:
        cairo.cairo_destroy(context)
        cairo.cairo_surface_destroy(surface)
        rsvg.g_object_unref(handle)


def palette(text):
    """The page's white, then every colour the SVG names with its blends towards white."""
    named = list(dict.fromkeys(match.lower() for match in re.findall(r"#([0-9a-fA-F]{6})\b", text)))
    if not named:
        raise RuntimeError("the SVG names no colour to draw with")
    colours = [WHITE]
    for name in named:
        rgb = tuple(int(name[index:index + 2], 16) for index in (0, 2, 4))
        for share in BLENDS:
            blend = tuple(round(share * part + (1 - share) * 255) for part in rgb)
            if blend not in colours:
                colours.append(blend)
    if len(colours) > 256:
        raise RuntimeError(f"the SVG names {len(named)} colours, more than a PNG palette holds with their blends")
    return colours


def indexed(pixels, colours):
    """Each pixel as the index of the nearest palette colour."""
    values, inverse = numpy.unique(pixels, return_inverse=True)
    rgb = numpy.stack([(values >> 16) & 255, (values >> 8) & 255, values & 255], axis=1).astype(float)
    distance = ((rgb[:, None, :] - numpy.array(colours, dtype=float)[None, :, :]) ** 2).sum(axis=2)
    return distance.argmin(axis=1).astype(numpy.uint8)[inverse].reshape(pixels.shape)


def trimmed(indices, border):
    """The part of the page that holds anything but white, with border pixels of white around it."""
    rows = numpy.flatnonzero((indices != 0).any(axis=1))
    columns = numpy.flatnonzero((indices != 0).any(axis=0))
    if not len(rows):
        raise RuntimeError("the SVG draws nothing on the page")
    inner = indices[rows[0]:rows[-1] + 1, columns[0]:columns[-1] + 1]
    return numpy.pad(inner, border, constant_values=0)


def png(indices, colours):
    """An 8-bit palette PNG, with no time or text chunks, so the same picture gives the same bytes."""

    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))

    height, width = indices.shape
    rows = numpy.hstack([numpy.zeros((height, 1), dtype=numpy.uint8), indices]).tobytes()
    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0))
            + chunk(b"PLTE", bytes(part for colour in colours for part in colour))
            + chunk(b"IDAT", zlib.compress(rows, 9)) + chunk(b"IEND", b""))


def render(svg, target, width, height, border=None):
    with open(svg) as source:
        text = source.read()
    text = re.sub(r"stroke-width:\s*([\d.]+)", lambda match: f"stroke-width: {max(float(match[1]), STROKE)}", text)
    colours = palette(text)
    indices = indexed(draw(text, width, height), colours)
    if border is not None:
        indices = trimmed(indices, border)
    data = png(indices, colours)
    with open(target, "wb") as output:
        output.write(data)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sascia.picture")
    parser.add_argument("svg")
    parser.add_argument("png")
    parser.add_argument("width")
    parser.add_argument("height")
    parser.add_argument("--border", help="cut the page to what is drawn, leaving this many pixels of white")
    args = parser.parse_args(argv)
    try:
        render(args.svg, args.png, int(args.width), int(args.height),
               None if args.border is None else int(args.border))
    except (OSError, RuntimeError, ValueError) as error:
        print(f"sascia.picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
