# ==============================================================================
# phase_grid.py   corner grid of the balun bench, as a configuration
# ==============================================================================

import sys

PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES     = (1.62, 1.8, 1.98)
TEMPERATURES = (-20, 27, 85)
PASSIVES     = ("nom", "high", "low")


def corners():
    for process in PROCESSES:
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                for passives in PASSIVES:
                    name = f"{process}_{vdd * 100:.0f}_{'m' if temp < 0 else ''}{abs(temp)}_{passives}"
                    yield name, process, vdd, temp, passives


def config():
    lines = ['include = "signoff/krabalunfront.toml"', 'name    = "krabalunfront-grid"', ""]
    for name, process, vdd, temp, passives in corners():
        lines += ["[[corner]]", f'name    = "{name}"', f'process = "{process}"', f"vdd     = {vdd}", f"temp    = {temp}"]
        if passives != "nom":
            lines += [f'res     = "{passives}"', f'cap     = "{passives}"']
        lines.append("")
    return "\n".join(lines)


if __name__ == "__main__":
    if sys.argv[1:] == ["config"]:
        print(config())
    elif sys.argv[1:] == ["names"]:
        print(",".join(name for name, *_ in corners()))
    else:
        sys.exit("usage: phase_grid.py config | names")
