"""Command line: python -m sascia.picture SVG PNG WIDTH HEIGHT

Renders an SVG (such as xschem's `print svg`) to a PNG with the system's librsvg and cairo, which need no display.
"""

import ctypes
import ctypes.util
import sys


class Rectangle(ctypes.Structure):
    _fields_ = [("x", ctypes.c_double), ("y", ctypes.c_double), ("width", ctypes.c_double),
                ("height", ctypes.c_double)]


class GError(ctypes.Structure):
    _fields_ = [("domain", ctypes.c_uint32), ("code", ctypes.c_int), ("message", ctypes.c_char_p)]


def _library(name, soname):
    path = ctypes.util.find_library(name) or soname
    try:
        return ctypes.CDLL(path)
    except OSError as error:
        raise RuntimeError(f"no {name} library on this machine ({error})") from None


def render(svg, png, width, height):
    rsvg = _library("rsvg-2", "librsvg-2.so.2")
    cairo = _library("cairo", "libcairo.so.2")
    rsvg.rsvg_handle_new_from_file.restype = ctypes.c_void_p
    rsvg.rsvg_handle_new_from_file.argtypes = [ctypes.c_char_p, ctypes.POINTER(ctypes.POINTER(GError))]
    rsvg.rsvg_handle_render_document.restype = ctypes.c_int
    rsvg.rsvg_handle_render_document.argtypes = [ctypes.c_void_p, ctypes.c_void_p, ctypes.POINTER(Rectangle),
                                                 ctypes.POINTER(ctypes.POINTER(GError))]
    cairo.cairo_image_surface_create.restype = ctypes.c_void_p
    cairo.cairo_image_surface_create.argtypes = [ctypes.c_int, ctypes.c_int, ctypes.c_int]
    cairo.cairo_create.restype = ctypes.c_void_p
    cairo.cairo_create.argtypes = [ctypes.c_void_p]
    cairo.cairo_surface_write_to_png.restype = ctypes.c_int
    cairo.cairo_surface_write_to_png.argtypes = [ctypes.c_void_p, ctypes.c_char_p]
    for function in ("cairo_destroy", "cairo_surface_destroy"):
        getattr(cairo, function).argtypes = [ctypes.c_void_p]

    error = ctypes.POINTER(GError)()
    handle = rsvg.rsvg_handle_new_from_file(str(svg).encode(), ctypes.byref(error))
    if not handle:
        raise RuntimeError(f"librsvg cannot read {svg}: {error.contents.message.decode() if error else 'no reason'}")

    # cairo format 1 is RGB24, an opaque page
    surface = cairo.cairo_image_surface_create(1, width, height)
    context = cairo.cairo_create(surface)
    try:
        if not rsvg.rsvg_handle_render_document(handle, context, ctypes.byref(Rectangle(0, 0, width, height)),
                                                ctypes.byref(error)):
            raise RuntimeError(f"librsvg cannot draw {svg}: {error.contents.message.decode() if error else ''}")
        status = cairo.cairo_surface_write_to_png(surface, str(png).encode())
        if status != 0:
            raise RuntimeError(f"cairo cannot write {png} (status {status})")
    finally:
        cairo.cairo_destroy(context)
        cairo.cairo_surface_destroy(surface)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 4:
        print("usage: python -m sascia.picture SVG PNG WIDTH HEIGHT", file=sys.stderr)
        return 2
    try:
        render(args[0], args[1], int(args[2]), int(args[3]))
    except (RuntimeError, ValueError) as error:
        print(f"sascia.picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
