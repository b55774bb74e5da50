"""The `dc` bench (signoff command): the whole modulator on transistors and the model, one DC input.

At the bench's corner and {vin} (rows convert_tt, dc_quarter, model_agreement):
1. the model: its parameters from block simulations at this corner (model/blocks.py, without the
   noise run and the mismatch samples: no noise, vos_cmp_v = vos_in_v = 0, for the transistor run
   is nominal and noiseless), then model/sdm.sv in Icarus with the input vin * 0.5 V, from reset,
   for as many decisions as the transistor run gives (288); its last 256 decisions averaged with
   triangular weights: model_mean_fs;
2. the transistors: benches/dc.sp through signoff's header and netlist (model/spice.py writes it
   as signoff writes a deck), read by model/bitstream_mean.py: mean_fs and err_fs = |mean_fs - vin|,
   and the deck's x1_peak_v and vg2_cm_v;
3. model_err_fs = |model_mean_fs - mean_fs|.
Exits non-zero when a simulation fails or its output can't be read.
"""
import os
import sys

from model import blocks, bitstream_mean, sv
from model.ideal_loop import VREF
from model.params import write
from model.spice import SpiceError, compose, environment, run
from model.weighted_mean import LENGTH, BitstreamError, weighted_mean

DECISIONS = 288  # the transistor run's: 72 us from the supply ramp, 250 ns a decision
TRANSISTOR_MINUTES = 105  # inside the bench's 110 min in signoff/sdm.toml


def vin_fs():
    text = os.environ.get("SIGNOFF_VIN")
    if text is None:
        raise SpiceError("SIGNOFF_VIN is not set: the dc bench needs a row's vin")
    try:
        return float(text)
    except ValueError:
        raise SpiceError(f"SIGNOFF_VIN is {text!r}, not a number") from None


def model_mean(folder, params, vin):
    pfile = write(folder / "model.params", params, "parameters of this run (model/blocks.py): no noise, no offsets")
    bits, _, _, _ = sv.record(sv.compile_model(folder), pfile, folder / "model_dout.txt",
                              LENGTH, DECISIONS - LENGTH, dc=vin * VREF)
    return weighted_mean(bits)


def main():
    try:
        vin = vin_fs()
        folder, header, netlist = environment()
        params, _ = blocks.simulate(folder, header, netlist, noise=False, offsets=False)
        model = model_mean(folder, params, vin)
        deck = compose("benches/dc.sp", folder, header, netlist, name="dc.sp")
        printed = run(deck, need=("x1_peak_v", "vg2_cm_v"), timeout=TRANSISTOR_MINUTES * 60)
        reading = bitstream_mean.reading(folder / "dout.txt")
    except (SpiceError, sv.ModelError, BitstreamError, ValueError) as error:
        print(f"dc bench: {error}", file=sys.stderr)
        return 1
    for name, value in reading.items():
        print(f"{name} = {value:.6g}")
    print(f"x1_peak_v = {printed['x1_peak_v']:.6g}")
    print(f"vg2_cm_v = {printed['vg2_cm_v']:.6g}")
    print(f"model_mean_fs = {model:.6g}")
    print(f"model_err_fs = {abs(model - reading['mean_fs']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
