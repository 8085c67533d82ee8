# Unmet figures

The one list of every row, slice, view, check, study figure and fault of the
eslice specification that is not built or not met yet, and every failing
test case kept as a listed miss.  `.ci/run` prints it.  It is empty only
when all are built and met; no release is cut while it holds a row.

(being filled in as the spine is built)
