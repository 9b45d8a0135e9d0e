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

corners = ["tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold"]
print("| row | unit | netlist | " + " | ".join(corners) + " |")
print("|---|---|---|" + "---|" * len(corners))
for key in order:
    values = rows[key]
    cells = []
    for corner in corners:
        found = [value for where, value in values.items() if where.split(",")[0] == corner]
        cells.append("%.4g" % float(found[0]) if found else "")
    print("| %s | %s | %s | %s |" % (key[0], key[1], ", ".join(sorted(values["netlist"])), " | ".join(cells)))
