#!/usr/bin/env python3
# Model against the transistor-level converter

import numpy as np

import blocks
import spice_io
import thermal_model as model

# The fit never sees the held temperatures -20, 45 and 100 C.
FIT_TEMPS_C = np.arange(-40.0, 126.0, 15.0)


def inside_window(name, position):
    """A level outside the window clips both codes alike, so their error would
    read zero whatever the model's VBE."""
    if not 0.0 <= float(position) < model.WINDOW_TAPS:
        raise RuntimeError(f"the {name} level sits {float(position):.1f} LSB down the window, outside it")


def main():
    corner = blocks.corner_from_environment()
    held = corner.temp_c
    if np.any(np.abs(FIT_TEMPS_C - held) < 1.0):
        raise RuntimeError(f"held temperature {held} C is one of the fit's")
    blocks.progress(f"corner {corner.name}, held at {held:g} C")

    # fit the sensor, then the window and string
    fit, window_temps, top, bottom, _, inl = blocks.fit_corner(corner, FIT_TEMPS_C)

    # comparator offset at the model's level
    model_vbe = float(fit.vbe(held))
    offset, _ = blocks.comparator_trip(corner, model_vbe, held, "comparator_trip")

    # predict the code
    converter = model.Converter(fit.vbe, model.interpolated(window_temps, top),
                                model.interpolated(window_temps, bottom),
                                model.constant(offset), inl)
    model_code = int(converter.code(held))
    model_top = float(converter.top(held))
    inside_window("model", converter.continuous_reading(held))

    # convert on transistors
    code, transistor_vbe, transistor_top, transistor_bottom = blocks.converter_code(corner, held)
    error = model.code_error(model_code, code)
    inside_window("transistor", model.continuous_code(transistor_vbe, transistor_top,
                                                      transistor_bottom))
    spice_io.write_csv(corner.folder / "codes.csv",
                       ["temp_c", "model_code", "transistor_code", "model_vbe_mv",
                        "transistor_vbe_mv", "model_top_mv", "transistor_top_mv",
                        "comparator_offset_mv"],
                       [(held, model_code, code, model_vbe * 1e3, transistor_vbe * 1e3,
                         model_top * 1e3, transistor_top * 1e3, offset * 1e3)],
                       [f"corner {corner.name}, model code against one conversion of the whole converter"])

    blocks.emit("error_lsb", error)
    blocks.emit("model_code", model_code)
    blocks.emit("transistor_code", code)
    blocks.emit("model_vbe_mv", model_vbe * 1e3)
    blocks.emit("transistor_vbe_mv", transistor_vbe * 1e3)
    blocks.emit("model_top_mv", model_top * 1e3)
    blocks.emit("transistor_top_mv", transistor_top * 1e3)
    blocks.emit("comparator_offset_mv", offset * 1e3)
    blocks.emit("string_inl_lsb", abs(model.worst(inl)[1]))
    blocks.emit_fit(fit, held)


if __name__ == "__main__":
    blocks.run(main)
