"""npn13G2 small-signal table against collector current, emitter count and temperature."""

import csv
import sys
from pathlib import Path

import kit

SIZES = (1, 3, 10)
DENSITIES = (10e-6, 30e-6, 100e-6, 200e-6, 300e-6, 500e-6)
TEMPS = (-40, 27, 85)
CORNERS = ("typical", "slow_cold")
VCE = 0.8
FIELDS = ("vbe", "gm", "gmx", "ic", "cpi", "cmu", "ccs", "ft")


def deck(corner, temp):
    lines = ["npn13G2 table", kit.header(corner, temp)]
    for nx in SIZES:
        lines += [f"xq{nx} c{nx} b{nx} 0 0 npn13G2 Nx={nx}",
                  f"vc{nx} c{nx} 0 {VCE}",
                  f"vb{nx} b{nx} 0 0.85 ac 1"]
    lines += [".control", f"let vt = 8.617e-5*({temp}+273.15)", "let index = 0"]
    lines += [f"foreach density {' '.join(f'{d:g}' for d in DENSITIES)}"]

    # base voltage found by newton steps on the external collector current
    lines += ["  repeat 14", "    op"]
    for nx in SIZES:
        lines += [f"    let step{nx} = 1.02*vt*ln({nx}*$density/abs(i(vc{nx})))",
                  f"    let step{nx} = step{nx} > 0.05 ? 0.05 : (step{nx} < -0.05 ? -0.05 : step{nx})",
                  f"    let vnew{nx} = v(b{nx}) + step{nx}",
                  f"    alter vb{nx} dc = $&vnew{nx}"]
    lines += ["  end", "  op"]
    for nx in SIZES:
        device = f"@q.xq{nx}.qnpn13g2"
        lines += [f"  echo \"vbe_{nx}_$&index = $&v(b{nx})\"",
                  f"  let value = abs(i(vc{nx}))",
                  f"  echo \"ic_{nx}_$&index = $&value\"",
                  f"  let value = {device}[gm]",
                  f"  echo \"gm_{nx}_$&index = $&value\"",
                  f"  let value = {device}[cbe] + {device}[cbex]",
                  f"  echo \"cpi_{nx}_$&index = $&value\"",
                  f"  let value = {device}[cbc] + {device}[cbcx]",
                  f"  echo \"cmu_{nx}_$&index = $&value\"",
                  f"  let value = {device}[cbcp]",
                  f"  echo \"ccs_{nx}_$&index = $&value\""]

    # ft where the short-circuit current gain crosses one
    lines += ["  ac dec 40 1e9 2e12"]
    for nx in SIZES:
        lines += [f"  let h21 = db(i(vc{nx})/i(vb{nx}))",
                  "  meas ac ftvalue when h21=0",
                  f"  echo \"ft_{nx}_$&index = $&ftvalue\"",
                  f"  let value = abs(i(vc{nx})[0])",
                  f"  echo \"gmx_{nx}_$&index = $&value\""]
    lines += ["  destroy all", "  let index = index + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner in CORNERS:
        model = kit.CORNERS[corner]["hbt"]
        for temp in TEMPS:
            figures = kit.run(deck(corner, temp))
            for nx in SIZES:
                for index, density in enumerate(DENSITIES):
                    value = {field: figures[f"{field}_{nx}_{index}"] for field in FIELDS}
                    rows.append({
                        "hbt": model, "temp_c": temp, "nx": nx,
                        "ic_a": f"{value['ic']:.4g}",
                        "ic_per_emitter_a": f"{value['ic'] / nx:.4g}",
                        "vbe_v": f"{value['vbe']:.4f}",
                        "gm_over_ic": f"{value['gm'] / value['ic']:.2f}",
                        "gm_terminal_over_ic": f"{value['gmx'] / value['ic']:.2f}",
                        "ft_ghz": f"{value['ft'] / 1e9:.1f}",
                        "cpi_ff": f"{value['cpi'] * 1e15:.2f}",
                        "cmu_ff": f"{value['cmu'] * 1e15:.2f}",
                        "ccs_ff": f"{value['ccs'] * 1e15:.2f}",
                    })
    with open(folder / "npn13g2.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/tables")
