# A build record for the access comparison's tests, in the form that sarto.build writes.
template = "t"
command = "python -m sarto.build --template t tap p q"
date = "2026-01-02 05:06 UTC"
commit = "0123456789ab"
uncommitted_changes = true
cells = ["tap", "p", "q"]
