import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench as model_bench  # noqa: E402
import netlists  # noqa: E402
from olpf_model import RESET_TRIM, ResultError, delay_from_spread, trim_law  # noqa: E402

NOMINAL_HZ = 40e3
CODES = tuple(range(8))
PICK_CODES = tuple(range(1, 8))
PICK_TEMP = 27
PICK_VDD = 1.8
DESIGNED_SPAN = 0.025 * 31

DECK = """* olpf whole IP AC at TRIM = {trim}, codes {codes}
{includes}
.param vin_ofs=0 code=0 trim={trim}

vdd vdd 0 {{vdd}}
vin src 0 dc {{vdd/2+vin_ofs}} ac 1
rsrc src vin 1k
xdut vin vout conn0 conn1 conn2 hold0 hold1 hold2 trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_analog
cload vout 0 1p
xcode conn0 conn1 conn2 hold0 hold1 hold2 vdd 0 olpf_code_levels code={{code}}
xtrim trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_trim_levels trim={{trim}}
xib xdut.xfilter.nb isense 0 olpf_ib_probe
vib isense 0 {{vdd/2}}
xk kelvin 0 olpf_kelvin

.control
save vout
foreach k {codes}
  alterparam code=$k
  reset
  op

  * BIAS GUARD
  let ib_floor = 0.5 * 0.42e-6 * v(kelvin) / 300.15
  let ib = -i(vib)
  if ib < ib_floor
    echo "ERROR: bias current of code $k is below half of its expected value"
  end

  * A failed measure keeps the value of the code before, so each code starts from values that the
  * reader refuses.
  let fc_now = -1
  let peak_now = -1
  ac dec 100 100 1meg
  meas ac gain_dc$k find vdb(vout) at=100
  meas ac gain_max$k max vdb(vout) from=100 to=1meg
  let level = gain_dc$k - 3
  meas ac fc$k when vdb(vout)=$&level fall=1
  let fc_now = fc$k
  let peak_now = gain_max$k - gain_dc$k
  echo "trim_fc$k = $&fc_now"
  echo "trim_peaking$k = $&peak_now"
end
echo "trim ac done"
.endc
.end
"""


# HEADER
def corner_header(text, temp, vdd):
    """The corner's header with its own temperature and supply replaced, process and passives kept."""
    text, temps = re.subn(r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp}", text, flags=re.M | re.I)
    text, supplies = re.subn(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd}", text, flags=re.M | re.I)
    if temps != 1 or supplies != 1:
        raise ResultError(f"the header holds {temps} .temp and {supplies} .param vdd lines, not one of each")
    return text


# LOG READING
def read_codes(log_text, codes):
    """Corner and peaking of each code as the deck prints them."""
    errors = [line for line in log_text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if errors:
        raise ResultError("; ".join(errors[:3]))
    if "trim ac done" not in log_text:
        raise ResultError("the deck stopped before its end")
    results = {}
    for code in codes:
        values = []
        for name in (f"trim_fc{code}", f"trim_peaking{code}"):
            found = re.findall(rf"^{name} = (\S+)\s*$", log_text, re.M)
            if len(found) != 1:
                raise ResultError(f"{len(found)} lines of {name}, not one")
            try:
                value = float(found[0])
            except ValueError:
                raise ResultError(f"{name} reads '{found[0]}'") from None
            if not math.isfinite(value):
                raise ResultError(f"{name} is {value}")
            values.append(value)
        if values[0] <= 0 or values[1] < 0:
            raise ResultError(f"code {code} reads a corner of {values[0]} Hz and a peaking of {values[1]} dB")
        results[code] = tuple(values)
    return results


# MEASURES
def unit_corner(corners, codes=PICK_CODES):
    """Mean of k times the corner over the given codes, k = code + 1."""
    return sum(corners[code] * (code + 1) for code in codes) / len(codes)


def pick_trim(mean_hz, law):
    """TRIM whose t lies nearest to the one that brings the mean corner to 40 kHz.

    law lists t for every TRIM. The corner moves as 1/t, so from the reset trim the wanted t is
    t(reset) times the mean corner over 40 kHz. A tie goes to the lower TRIM.
    """
    if len(law) != 32 or any(not math.isfinite(t) or t <= 0 for t in law):
        raise ResultError("the trim law needs a positive t for each of the 32 codes")
    # Untrimmed strings give a flat law, on which every code ties and the pick means nothing.
    if max(law) - min(law) < 0.5 * DESIGNED_SPAN:
        raise ResultError(f"the trim law spans {min(law):.4f} to {max(law):.4f}, under half of the designed span")
    wanted = law[RESET_TRIM] * mean_hz / NOMINAL_HZ
    best = min(range(len(law)), key=lambda trim: (abs(law[trim] - wanted), trim))
    return best, wanted


def corner_errors(corners):
    """|fc - 40 kHz / k| / (40 kHz / k) of each code, in %."""
    return {code: 100 * abs(fc - NOMINAL_HZ / (code + 1)) / (NOMINAL_HZ / (code + 1)) for code, fc in corners.items()}


def code0_spread(corners):
    """Code 0's corner over the mean of k times the corner of codes 1 to 7, less 1, in %."""
    return 100 * (corners[0] / unit_corner(corners) - 1)


# SIMULATION
def run_ac(directory, name, includes, trim, codes):
    deck = DECK.format(trim=trim, codes=" ".join(str(code) for code in codes),
                       includes="\n".join(f".include {path}" for path in includes))
    deck_path = os.path.join(directory, name + ".sp")
    log_path = os.path.join(directory, name + ".log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck_path], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        log_text = handle.read()
    if status.returncode != 0:
        raise ResultError(f"{name} failed (exit {status.returncode}), see {log_path}")
    try:
        return read_codes(log_text, codes)
    except ResultError as error:
        raise ResultError(f"{name}: {error}, see {log_path}") from None


def main():
    env = model_bench.environment()
    directory = env["SIGNOFF_DIR"]
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write(model_bench.SPICEINIT)
    with open(os.path.join(directory, "bench_parts.spice"), "w") as handle:
        handle.write(model_bench.bench_parts())
    with open(env["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    pick_header = os.path.join(directory, "header_pick.spice")
    with open(pick_header, "w") as handle:
        handle.write(corner_header(header, PICK_TEMP, PICK_VDD))
    cells = [env["SIGNOFF_NETLIST"], os.path.join(directory, "bench_parts.spice"),
             os.path.join(ROOT, "cells", "olpf_analog.spice")]

    # PICK AT 27 C AND 1.8 V
    bodies = netlists.subckt_bodies(model_bench.read(env["SIGNOFF_NETLIST"]))
    ohms = model_bench.trim_ohms(bodies, [pick_header], directory)
    law = trim_law(ohms["r1"], ohms["rb"], model_bench.RX_SHARE)
    picked = run_ac(directory, "pick", [pick_header] + cells, RESET_TRIM, PICK_CODES)
    mean_hz = unit_corner({code: fc for code, (fc, _) in picked.items()})
    trim, wanted = pick_trim(mean_hz, law)
    print(f"pick_unit_corner_hz = {mean_hz:.1f}")
    print(f"pick_wanted_t = {wanted:.4f}")
    print(f"trim_code = {trim}")
    print(f"trim_t = {law[trim]:.4f}")
    print(f"trim_t_lowest = {law[0]:.4f}")
    print(f"trim_t_highest = {law[-1]:.4f}")
    print(f"pick_predicted_unit_corner_hz = {mean_hz * law[RESET_TRIM] / law[trim]:.1f}")
    if not law[0] <= wanted <= law[-1]:
        print(f"note: the wanted t of {wanted:.4f} lies outside the trim range")

    # EVERY CODE AT THE CORNER'S OWN TEMPERATURE AND SUPPLY
    trimmed = run_ac(directory, "trimmed", [env["SIGNOFF_HEADER"]] + cells, trim, CODES)
    corners = {code: fc for code, (fc, _) in trimmed.items()}
    errors = corner_errors(corners)
    for code in CODES:
        print(f"trimmed_fc{code}_hz = {corners[code]:.1f}")
        print(f"trimmed_error_code{code}_pct = {errors[code]:.3f}")
        print(f"trimmed_peaking_code{code}_db = {trimmed[code][1]:.4f}")
    print(f"trimmed_corner_error_pct = {max(errors.values()):.3f}")
    print(f"trimmed_peaking_db = {max(peaking for _, peaking in trimmed.values()):.4f}")

    # RESIDUAL
    # Code 0 leaves the other codes by the uncancelled loop delay, tau - R_z Cu, and by any error
    # of the fixed units. The spread is read back as the delay that gives it in the closed form.
    spread = code0_spread(corners)
    print(f"trimmed_code0_spread_pct = {spread:+.3f}")
    residual = delay_from_spread(spread, unit_corner(corners))
    if residual is None:
        print("note: the code 0 spread lies beyond 1.5 us of residual delay, so none is printed")
    else:
        print(f"trimmed_residual_us = {residual * 1e6:+.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ResultError, OSError, KeyError, ValueError) as error:
        print(f"ERROR: trim bench: {error}", file=sys.stderr)
        sys.exit(1)
