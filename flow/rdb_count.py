"""Count the items of a KLayout result database (.lyrdb) per rule.

Usage: rdb_count.py <db.lyrdb> [--where N]
Prints JSON {"violations": N, "by_rule": {rule: count}} on stdout; with --where
also lists up to N item boxes per rule (um) on stderr for debugging.
Exit 2 if the database cannot be read, so a missing/broken DB never looks clean.
"""
import json
import sys

import klayout.rdb as rdb


def main(argv):
    if len(argv) < 2:
        print("usage: rdb_count.py <db.lyrdb> [--where N]", file=sys.stderr)
        return 2
    where = int(argv[argv.index("--where") + 1]) if "--where" in argv else 0
    db = rdb.ReportDatabase("drc")
    try:
        db.load(argv[1])
    except Exception as exc:  # a crash must never look clean
        print(f"cannot read {argv[1]}: {exc}", file=sys.stderr)
        return 2
    by_rule = {}
    total = 0
    shown = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        name = cat.name() if cat else str(item.category_id())
        by_rule[name] = by_rule.get(name, 0) + 1
        total += 1
        if where and shown.get(name, 0) < where:
            shown[name] = shown.get(name, 0) + 1
            for v in item.each_value():
                print(f"  {name}: {v}", file=sys.stderr)
    print(json.dumps({"violations": total, "by_rule": by_rule}, sort_keys=True))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
