# ------------------------------------------------------------------------------
# parameters.py            Extracted parameter file of the model
# ------------------------------------------------------------------------------

import math
import os

FILE_NAME = "model_parameters.txt"

# name, unit, as extracted by the model bench
FIELDS = {
    "store_v":          "V",
    "rpass_ohm":        "ohm",
    "vpassive_mv":      "mV",
    "rnvc_ohm":         "ohm",
    "vtrip_off_mv":     "mV",
    "vtrip_on_mv":      "mV",
    "delay_us":         "us",
    "offset_3sigma_mv": "mV",
    "iq_ua":            "uA",
    "isink_pa":         "pA",
    "cpeak_pf":         "pF",
    "vpeak_drop_v":     "V",
    "kfall":            "VSTO",
    "vwake_mv":         "mV",
    "thold_ms":         "ms",
    "istandby_na":      "nA",
}


class ParameterError(Exception):
    pass


def write(path, values):
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise ParameterError(f"no value for {', '.join(missing)}")
    with open(path, "w") as handle:
        for name, unit in FIELDS.items():
            handle.write(f"{name:<18} = {float(values[name]):<16.9g} # {unit}\n")


def read(path):
    """Every field exactly once, each a finite number, nothing else."""
    if not os.path.isfile(path):
        raise ParameterError(f"no parameter file {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            name, equals, value = text.partition("=")
            name = name.strip()
            if not equals or name not in FIELDS:
                raise ParameterError(f"{path}:{number}: unreadable line {line.rstrip()!r}")
            if name in values:
                raise ParameterError(f"{path}:{number}: {name} given twice")
            try:
                values[name] = float(value)
            except ValueError:
                raise ParameterError(f"{path}:{number}: {name} is not a number")
            if not math.isfinite(values[name]):
                raise ParameterError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise ParameterError(f"{path}: no value for {', '.join(missing)}")
    return values
