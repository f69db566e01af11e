"""sg13_lv_nmos at L = 0.13 um biased as a vga cascode: gm/ID, fT and capacitances against ID/W."""

import csv
import sys
from pathlib import Path

import kit

WIDTH_UM = 1.3
LENGTH_UM = 0.13
VDS = 0.75
VSB = 0.4
FREQUENCY = 1e9
VGS_STEPS = [round(0.30 + 0.025 * step, 3) for step in range(29)]
PROCESSES = {"tt": "typical", "ss": "slow_cold", "ff": "fast_cold"}
TEMPS = [-40, 27, 85]

COLUMNS = ["process", "temp_c", "vgs_v", "id_ua", "id_per_w_ua_um", "gm_id_per_v", "ft_ghz",
           "cgs_ff", "cgd_ff", "cdb_ff", "csb_ff"]


def deck(process, temp):
    # three copies share the bias, each with the ac drive on one terminal
    lines = ["nmos cascode table", kit.header(PROCESSES[process], temp)]
    for name, (gate, drain, source) in {"g": ("1", "0", "0"), "d": ("0", "1", "0"), "s": ("0", "0", "1")}.items():
        lines += [
            f"xm{name} d{name} g{name} s{name} 0 sg13_lv_nmos w={WIDTH_UM}u l={LENGTH_UM}u",
            f"vg{name} g{name} 0 dc {VSB + 0.5} ac {gate}",
            f"vd{name} d{name} 0 dc {VSB + VDS} ac {drain}",
            f"vs{name} s{name} 0 dc {VSB} ac {source}",
        ]
    lines += [".control", f"let w = 2*pi*{FREQUENCY}"]
    for index, vgs in enumerate(VGS_STEPS):
        vg = VSB + vgs
        lines += [
            f"alter vgg dc = {vg}", f"alter vgd dc = {vg}", f"alter vgs dc = {vg}",
            f"ac lin 1 {FREQUENCY} {FREQUENCY}",
            "let gm = -real(i(vdg))",
            "let cgg = -imag(i(vgg))/w",
            "let cgd = imag(i(vgd))/w",
            "let cdd = -imag(i(vdd))/w",
            "let css = -imag(i(vss))/w",
            "let cgs = imag(i(vgs))/w",
            f"echo \"gm_{index} = $&gm\"",
            f"echo \"cgg_{index} = $&cgg\"",
            f"echo \"cgd_{index} = $&cgd\"",
            f"echo \"cdd_{index} = $&cdd\"",
            f"echo \"css_{index} = $&css\"",
            f"echo \"cgs_{index} = $&cgs\"",
            "op",
            "let id = -i(vdg)",
            f"echo \"id_{index} = $&id\"",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def rows(process, temp):
    figures = kit.run(deck(process, temp))
    for index, vgs in enumerate(VGS_STEPS):
        current = figures[f"id_{index}"]
        gm = figures[f"gm_{index}"]
        cgg = figures[f"cgg_{index}"]
        cgd = figures[f"cgd_{index}"]
        cgs = figures[f"cgs_{index}"]
        # drain and source totals minus their gate parts leave the junction and bulk terms
        cdb = figures[f"cdd_{index}"] - cgd
        csb = figures[f"css_{index}"] - cgs
        yield {
            "process": process,
            "temp_c": temp,
            "vgs_v": vgs,
            "id_ua": f"{current * 1e6:.3f}",
            "id_per_w_ua_um": f"{current * 1e6 / WIDTH_UM:.3f}",
            "gm_id_per_v": f"{gm / current:.3f}" if current > 0 else "",
            "ft_ghz": f"{gm / (2 * 3.141592653589793 * cgg) / 1e9:.2f}",
            "cgs_ff": f"{cgs * 1e15:.4f}",
            "cgd_ff": f"{cgd * 1e15:.4f}",
            "cdb_ff": f"{cdb * 1e15:.4f}",
            "csb_ff": f"{csb * 1e15:.4f}",
        }


def main(folder):
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "nmos_lv.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for process in PROCESSES:
            for temp in TEMPS:
                writer.writerows(rows(process, temp))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: nmos.py OUTPUT_FOLDER")
    main(sys.argv[1])
