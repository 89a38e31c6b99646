# Demo

## 2. Results

Prose before the tables, kept as it is.

<!-- results: written by hued/datasheet.py -->
| row | old | table |
|---|---|---|
<!-- end of results -->

Prose after the tables, kept as it is.
