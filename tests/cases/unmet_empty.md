# Unmet figures

A list with no rows (test input: `make release` must go through on it).

| id | target | measured | command |
|---|---|---|---|
