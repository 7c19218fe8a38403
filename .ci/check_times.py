"""Print each signoff check's status and seconds from build/signoff/NAME/report.json, as a table."""
import json
import sys

report = json.load(open(sys.argv[1]))
print(f"| check | status | s |  ({report['name']}, verdict {report['verdict']})")
print("|---|---|---|")
for name, c in sorted(report["checks"].items(), key=lambda kv: -kv[1].get("seconds", 0)):
    print(f"| {name} | {c['status']} | {c.get('seconds', 0):.1f} |")
