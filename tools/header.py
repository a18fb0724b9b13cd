import os
import sys

CORNERS = {
    "tt": dict(process="tt", res="typ", cap="typ", hbt="typ", vdd=1.2, temp=27),
    "slow": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=1.14, temp=125),
    "fast": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", vdd=1.26, temp=-40),
}


def header(name, temp=None, vdd=None):
    corner = CORNERS[name]
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = f"{root}/ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    sections = {
        "MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner['res']}",
        "CAP": f"cap_{corner['cap']}", "HBT": f"hbt_{corner['hbt']}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in sections.items()]
    lines.append(f".include {models}/sg13g2_bondpad.lib")
    lines.append(f".include {root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    lines.append(".option seed=1")
    lines.append(f".temp {corner['temp'] if temp is None else temp}")
    lines.append(f".param vdd={corner['vdd'] if vdd is None else vdd}")
    return "\n".join(lines) + "\n"


def spiceinit():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = f"{root}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}" for name in sorted(os.listdir(osdi)) if name.endswith(".osdi")]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    # usage: header.py CORNER FOLDER [TEMP] [VDD]
    name, folder = sys.argv[1], sys.argv[2]
    temp = float(sys.argv[3]) if len(sys.argv) > 3 else None
    vdd = float(sys.argv[4]) if len(sys.argv) > 4 else None
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(f"* corner {name}\n" + header(name, temp, vdd))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
