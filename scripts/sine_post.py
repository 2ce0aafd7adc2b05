#!/usr/bin/env python3
# ============================================================================
# sine_post.py    SNDR of the whole-circuit sine run
# ============================================================================

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ideal_loop  # noqa: E402
from levels import thermometer_levels  # noqa: E402
from spectrum import sine_fit_sndr  # noqa: E402
from wrdata import read_table  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus and record layout
# ----------------------------------------------------------------------------

SAMPLE_RATE = 12.8e6
BAND = 100e3
TONE = 31.25e3
AMPLITUDE = 0.4247548       # V differential, -3 dBFS
NOISE_UV = 33.0             # in-band rms unless the bench passes its own
SETTLING = 32
RECORDS = 2
SAMPLES_PER_RECORD = 1024
IDEAL_RUNS = 16


# ----------------------------------------------------------------------------
# Ideal loop on the same stimulus
# ----------------------------------------------------------------------------

def ideal_run(run, noise_uv, records=RECORDS, samples=SAMPLES_PER_RECORD):
    """SNDR figures of one run of the ideal loop, each record with its own phase and seed."""
    levels = []
    for record in range(records):
        index = run * records + record
        start_phase = 2 * np.pi * index / (IDEAL_RUNS * records)
        levels.append(ideal_loop.sine_record(samples, SETTLING, AMPLITUDE, TONE, start_phase,
                                             noise_uv * 1e-6, seed=index + 1))
    return sine_fit_sndr(levels, TONE, SAMPLE_RATE, BAND)


def ideal_sndr_db(noise_uv, records=RECORDS, samples=SAMPLES_PER_RECORD):
    return np.array([ideal_run(run, noise_uv, records, samples)["sndr_db"] for run in range(IDEAL_RUNS)])


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def record_files(folder):
    single = os.path.join(folder, "sine_bits.txt")
    if os.path.exists(single):
        return [single]
    files = []
    while os.path.exists(os.path.join(folder, f"sine_bits_{len(files) + 1}.txt")):
        files.append(os.path.join(folder, f"sine_bits_{len(files) + 1}.txt"))
    if not files:
        raise ValueError(f"{folder}: no sine_bits.txt or sine_bits_1.txt")
    return files


def read_records(folders, vdd):
    files = [path for folder in folders for path in record_files(folder)]
    if len(files) != RECORDS:
        raise ValueError(f"{len(files)} record files found, expected {RECORDS}")
    records = []
    for path in files:
        table = read_table(path, ["bit_hi", "bit_lo"])
        try:
            levels = thermometer_levels(table["bit_hi"], table["bit_lo"], vdd)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
        if len(levels) != SAMPLES_PER_RECORD:
            raise ValueError(f"{path}: {len(levels)} samples, expected {SAMPLES_PER_RECORD}")
        records.append(levels)
    return records


def non_negative(text, name):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} is not a number: {text!r}") from None
    if not np.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be finite and not negative, got {text}")
    return value


def main():
    parser = argparse.ArgumentParser(description="SNDR of the sine run against the ideal loop")
    parser.add_argument("folders", nargs="*", help="folders of the records (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="supply for the logic levels (default $SIGNOFF_VDD)")
    parser.add_argument("--noise-uv", help="in-band input noise, uVrms (default $SINE_NOISE_UV or 33)")
    arguments = parser.parse_args()

    folders = arguments.folders or [os.environ.get("SIGNOFF_DIR", ".")]
    try:
        vdd_text = arguments.vdd or os.environ.get("SIGNOFF_VDD")
        if vdd_text is None:
            raise ValueError("SIGNOFF_VDD is not set")
        vdd = non_negative(vdd_text, "the supply")
        noise_uv = non_negative(arguments.noise_uv or os.environ.get("SINE_NOISE_UV", str(NOISE_UV)),
                                "the noise level")
        records = read_records(folders, vdd)
        result = sine_fit_sndr(records, TONE, SAMPLE_RATE, BAND)
    except (OSError, ValueError) as error:
        raise SystemExit(f"sine_post: {error}")

    np.savetxt(os.path.join(folders[0], "sine_levels.txt"), np.column_stack(records), fmt="%d")

    # the ideal loop runs here on the bench's stimulus and noise level
    ideal = ideal_sndr_db(noise_uv).mean()
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"hd2_dbc = {result['hd2_dbc']:.2f}")
    print(f"hd3_dbc = {result['hd3_dbc']:.2f}")
    print(f"ideal_sndr_db = {ideal:.3f}")
    print(f"loss_db = {ideal - result['sndr_db']:.3f}")


if __name__ == "__main__":
    main()
