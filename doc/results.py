import csv
import sys

rows = {}
order = []
for record in csv.DictReader(open(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/speedbalun/spec/values.csv")):
    key = (record["row"], record["unit"])
    if key not in rows:
        rows[key] = {"netlist": set()}
        order.append(key)
    rows[key][record["where"]] = record["value"]
    rows[key]["netlist"].add(record["netlist"])

corners = ["tt", "ss_cold", "ff_cold", "fs_hot", "sf_cold"]
print("| row | unit | netlist | " + " | ".join(corners) + " |")
print("|---|---|---|" + "---|" * len(corners))
for key in order:
    values = rows[key]
    cells = []
    for corner in corners:
        found = [value for where, value in values.items() if where.split(",")[0] == corner]
        cells.append("%.4g" % float(found[0]) if found else "")
    print("| %s | %s | %s | %s |" % (key[0], key[1], ", ".join(sorted(values["netlist"])), " | ".join(cells)))

# the model against the whole circuit, from each corner's model bench log
folder = (sys.argv[2] if len(sys.argv) > 2 else "build/signoff/speedbalun/spec") + "/model"
pairs = [
    ("gain at 1 MHz", "dB", "model_gain_db", "circuit_gain_db"),
    ("phase error at 20 MHz", "deg", "model_phase_err_deg", "circuit_phase_err_deg"),
    ("input noise at 10 MHz", "nV/rtHz", "model_noise_nv", "circuit_noise_nv"),
    ("noise_err_pct", "%", "noise_err_pct", None),
    ("bandwidth", "MHz", "model_bw_mhz", None),
    ("imbalance at 20 MHz", "dB", "model_imb_db", None),
    ("offset sigma", "mV", "model_offset_sigma_mv", None),
    ("burst SNR, 100 uV peak, 4 MHz", "dB", "snr_db", None),
]
logs = {}
for corner in corners:
    values = {}
    for line in open(f"{folder}/{corner}/command.log"):
        words = line.split(" = ")
        if len(words) == 2:
            try:
                values[words[0].strip()] = float(words[1])
            except ValueError:
                pass
    logs[corner] = values
print()
print("| figure | unit | source | " + " | ".join(corners) + " |")
print("|---|---|---|" + "---|" * len(corners))
for label, unit, model, circuit in pairs:
    # the offset groups run only in `make records`, so the sign-off run's model leaves them out
    if any(model not in logs[corner] for corner in corners):
        print("| %s | %s | model | not in this run |" % (label, unit))
        continue
    print("| %s | %s | model | %s |" % (label, unit, " | ".join("%.3g" % logs[corner][model] for corner in corners)))
    if circuit:
        print("| %s | %s | extracted | %s |" % (label, unit, " | ".join("%.3g" % logs[corner][circuit] for corner in corners)))
