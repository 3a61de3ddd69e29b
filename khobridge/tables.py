import argparse
import csv
import math
import sys
from pathlib import Path

from khobridge import spice

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTHS_UM = (0.5, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0)
WIDTH_UM = 10.0
VDS = 0.8
VGS_STEPS = [round(0.3 + 0.025 * index, 4) for index in range(69)]
EPSILON_OX = 3.9 * 8.854e-12

DRIVER_WN_UM = (1.0, 2.0, 4.0, 8.0)
DRIVER_LOADS_PF = (0.1, 0.3, 1.0)
DRIVER_PN_RATIO = 2.5
DRIVER_L_UM = 0.45

COLUMNS = ("vgs", "id", "id_per_um", "gm", "gds", "gm_id", "gm_gds", "cgg", "ft_hz", "vth",
           "sid", "sfl", "vn_thermal_nv", "vn_flicker_1hz_nv", "flicker_k", "cox")


def gmid_deck(corner, kind, length_um):
    device = DEVICES[kind]
    sign = 1 if kind == "nmos" else -1
    probe = "@n.xm.n{}".format(device)
    steps = " ".join(str(sign * value) for value in VGS_STEPS)
    return f"""gm/ID sweep {device} L={length_um}u
{spice.header(corner)}
Xm d g 0 0 {device} w={WIDTH_UM}u l={length_um}u
Vg g 0 0
Vd d 0 {sign * VDS}
.control
set num_threads=1
foreach vgs {steps}
  alter vg dc = $vgs
  op
  let row_id = {-sign}*i(vd)
  let row_gm = {probe}[gm]
  let row_gds = {probe}[gds]
  let row_cgg = {probe}[cgg]
  let row_vth = {probe}[vth]
  let row_sid = {probe}[sid]
  let row_sfl = {probe}[sfl]
  let row_tox = {probe}[lp_tox]
  echo "row $vgs $&row_id $&row_gm $&row_gds $&row_cgg $&row_vth $&row_sid $&row_sfl $&row_tox"
  destroy $curplot
end
.endc
.end
"""


def parse_rows(log, kind, length_um):
    rows = []
    for line in log.splitlines():
        if not line.startswith("row "):
            continue
        fields = line.split()
        if len(fields) != 10:
            raise spice.SpiceError(f"garbled table row: {line!r}")
        vgs, current, gm, gds, cgg, vth, sid, sfl, tox = (float(value) for value in fields[1:])
        if current <= 0 or gm <= 0:
            continue
        cox = EPSILON_OX / tox
        area = WIDTH_UM * length_um * 1e-12
        rows.append({
            "vgs": abs(vgs), "id": current, "id_per_um": current / WIDTH_UM, "gm": gm, "gds": gds,
            "gm_id": gm / current, "gm_gds": gm / gds if gds > 0 else math.inf, "cgg": cgg,
            "ft_hz": gm / (2 * math.pi * cgg), "vth": abs(vth), "sid": sid, "sfl": sfl,
            "vn_thermal_nv": math.sqrt(sid) / gm * 1e9, "vn_flicker_1hz_nv": math.sqrt(sfl) / gm * 1e9,
            "flicker_k": sfl / gm ** 2 * area * cox, "cox": cox,
        })
    if len(rows) < len(VGS_STEPS) // 2:
        raise spice.SpiceError(f"{kind} L={length_um}u: only {len(rows)} usable points")
    return rows


def driver_deck(corner):
    vdd, _ = spice.corner_values(corner)
    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    cells = []
    measures = []
    for wn in DRIVER_WN_UM:
        for load in DRIVER_LOADS_PF:
            tag = f"w{wn:g}_c{load:g}".replace(".", "p")
            cells.append(
                f"Xpn_{tag} pre_{tag} in vss vss sg13_hv_nmos w={wn / 2:g}u l={DRIVER_L_UM}u\n"
                f"Xpp_{tag} pre_{tag} in vdda vdda sg13_hv_pmos w={wn * DRIVER_PN_RATIO / 2:g}u l={DRIVER_L_UM}u\n"
                f"Xn_{tag} out_{tag} pre_{tag} vss vss sg13_hv_nmos w={wn:g}u l={DRIVER_L_UM}u\n"
                f"Xp_{tag} out_{tag} pre_{tag} vdda vdda sg13_hv_pmos w={wn * DRIVER_PN_RATIO:g}u l={DRIVER_L_UM}u\n"
                f"Xc_{tag} out_{tag} vss cap_cmim w={math.sqrt(load / 1.5e-3):.3f}u l={math.sqrt(load / 1.5e-3):.3f}u\n")
            measures.append(
                f"meas tran rise_{tag} trig v(pre_{tag}) val={half:g} fall=1 targ v(out_{tag}) val={half:g} rise=1\n"
                f"meas tran fall_{tag} trig v(pre_{tag}) val={half:g} rise=2 targ v(out_{tag}) val={half:g} fall=2\n"
                f"meas tran tr_{tag} trig v(out_{tag}) val={low:g} rise=1 targ v(out_{tag}) val={high:g} rise=1\n")
    return f"""hv driver delay table
{spice.header(corner)}
Vdd vdda 0 {{vdd}}
Vss vss 0 0
Vin src 0 pulse(0 {{vdd}} 20n 2n 2n 100n 200n)
Rin src in 1k
{''.join(cells)}
.control
set num_threads=1
tran 0.05n 420n
{''.join(measures)}
.endc
.end
"""


def parse_driver(log):
    values = spice.figures(log)
    rows = []
    for wn in DRIVER_WN_UM:
        for load in DRIVER_LOADS_PF:
            tag = f"w{wn:g}_c{load:g}".replace(".", "p")
            try:
                rise, fall, slew = (values[f"{kind}_{tag}"] for kind in ("rise", "fall", "tr"))
            except KeyError as error:
                raise spice.SpiceError(f"driver measure {error} missing") from error
            rows.append({"wn_um": wn, "wp_um": wn * DRIVER_PN_RATIO, "load_pf": load,
                         "tpd_rise_ns": rise * 1e9, "tpd_fall_ns": fall * 1e9, "t10_90_ns": slew * 1e9})
    return rows


def write_csv(path, rows, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.6g}" for key in columns})


def nearest(rows, gm_id):
    """The table row closest to a target gm/ID, on the strong-inversion side of the peak."""
    return min(rows, key=lambda row: abs(row["gm_id"] - gm_id))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description='gm/ID and driver delay tables for the sg13_hv devices, simulated in ngspice at one corner.')
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", default=None, help="default build/tables/CORNER")
    arguments = parser.parse_args(argv)
    if arguments.corner not in spice.corners():
        parser.error(f"unknown corner {arguments.corner!r}")
    out = Path(arguments.out or spice.ROOT / "build" / "tables" / arguments.corner)
    work = out / "runs"

    for kind in DEVICES:
        for length in LENGTHS_UM:
            log = spice.run(gmid_deck(arguments.corner, kind, length), work, f"{kind}_l{length:g}")
            rows = parse_rows(log, kind, length)
            write_csv(out / f"{kind}_l{length:g}.csv", rows, COLUMNS)
            row = nearest(rows, 15)
            print(f"{kind} L={length:g}u gm/ID 15: {row['id_per_um'] * 1e6:.3g} uA/um, "
                  f"gm/gds {row['gm_gds']:.3g}, fT {row['ft_hz'] / 1e6:.3g} MHz, "
                  f"{row['vn_thermal_nv']:.3g} nV/rtHz, K {row['flicker_k']:.3g} V2F")

    log = spice.run(driver_deck(arguments.corner), work, "drivers")
    rows = parse_driver(log)
    write_csv(out / "drivers.csv", rows, tuple(rows[0]))
    print(f"driver table: {len(rows)} rows in {out / 'drivers.csv'}")


if __name__ == "__main__":
    sys.exit(main())
