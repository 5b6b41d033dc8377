# A build record for the access comparison's tests, in the form that sarto.build writes.
template = "s"
command = "python -m sarto.build --template s tap p q"
date = "2026-01-02 03:04 UTC"
commit = "0123456789ab"
uncommitted_changes = false
cells = ["tap", "p", "q"]
