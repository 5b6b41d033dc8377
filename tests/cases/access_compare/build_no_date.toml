# A build record without its date.
template = "t"
commit = "0123456789ab"
uncommitted_changes = true
