"""CTLE figures from the AC bench's wrdata file."""

import math

import numpy as np

from model.measure import MeasureError, boost_db, read_wrdata, vector


def ctle_figures(path, f_boost=4e9):
    """boost_db, gain_4g_db and gain_dc_db of vdiff_out over vdiff_in.

    The low-frequency gain is taken at the lowest swept frequency, as boost_db does.
    """
    vectors = read_wrdata(path)
    source = str(path)
    freq = np.real(vector(vectors, "frequency", source))
    vin = vector(vectors, "vdiff_in", source)
    vout = vector(vectors, "vdiff_out", source)
    if not (np.iscomplexobj(vin) and np.iscomplexobj(vout)):
        raise MeasureError(f"{source}: vdiff_in and vdiff_out must be complex (an AC sweep)")
    if np.any(np.abs(vin) == 0):
        raise MeasureError(f"{source}: vdiff_in is zero at some frequency")
    h = vout / vin
    boost = boost_db(freq, h, f_boost)
    gain_dc = 20 * math.log10(abs(h[0]))
    return {"boost_db": boost, "gain_4g_db": gain_dc + boost, "gain_dc_db": gain_dc}
