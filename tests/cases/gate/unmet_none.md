# Unmet figures

| id | bound | what was measured and why it misses | specification |
|---|---|---|---|
