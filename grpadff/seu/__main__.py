"""make seu: the upset tables (grpadff.seu.table), then reports/seu.md (grpadff.seu.report)."""
import sys

from grpadff.seu import report, table

if __name__ == "__main__":
    table.main(sys.argv[1:] or None)
    if len(sys.argv) == 1:
        report.main()
