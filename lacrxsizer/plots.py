import io

INSTALL = "install it with pip install '.[plots]'"


def available():
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        return False
    return True


def pyplot():
    import matplotlib
    matplotlib.use('Agg')
    from matplotlib import pyplot as module
    return module


def image(figure, kind):
    """The figure as PNG or SVG bytes; the figure is closed whatever happens."""
    import matplotlib

    # A fixed hash salt and no date keep an SVG the same from run to run, and text kept as
    # text keeps it small.
    buffer = io.BytesIO()
    try:
        with matplotlib.rc_context({'svg.hashsalt': 'lacrxsizer', 'svg.fonttype': 'none'}):
            figure.savefig(buffer, format=kind, dpi=110, metadata={'Date': None} if kind == 'svg' else None)
    finally:
        pyplot().close(figure)
    return buffer.getvalue()
