# Unmet figures

One row (test input for bolide.unmet).

| id | target | measured | command |
|---|---|---|---|
| x_ratio | x ratio <= 2.0 | 2.01 | `make x` |
