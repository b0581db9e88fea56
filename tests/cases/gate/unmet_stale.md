# Unmet figures

| id | bound | what was measured and why it misses | specification |
|---|---|---|---|
| x.misses | <= 0.05 | 0.1: crafted to miss | request, CI (crafted) |
| x.holds | <= 0.05 | listed although it holds | #14 |
