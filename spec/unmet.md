# The unmet list

Binding figures not yet met. CI prints this list; no release is cut while it holds a row, and a
row that now passes must leave it (the spec checker fails otherwise). One line per
row x corner x view (`*` for every corner or view of the row), each with its reason.

| row | corner | view | reason |
|-----|--------|------|--------|
