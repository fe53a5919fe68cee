# Run by KLayout: klayout -zz -rd request=REQUEST.json -rd output=OUT.gds -r layout/pcells.py
import json

import pya

requests = json.load(open(request))
source = pya.Layout()
source.technology_name = "sg13g2"
target = pya.Layout()
target.dbu = source.dbu

# ONE PCELL AT A TIME
for name, pcell, params in requests:
    proxy = source.create_cell(pcell, "SG13_dev", params)
    if proxy is None:
        raise SystemExit(f"SG13_dev has no PCell {pcell}")
    cell = target.create_cell(name)
    cell.copy_tree(proxy)

target.write(output)
