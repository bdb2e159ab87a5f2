# Logical effort of the cells, made up for the path table's tests

| Cell | Input | Side state | g, lecture | g, lecture at 3.38 | g, fitted | p, lecture | p, lecture at 3.38 | p, fitted | Residual |
|---|---|---|---|---|---|---|---|---|---|
| inv_4 | A | none | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 0.00 |
| nand3_2 | A | B high, C high | 1.67 | 1.46 | 1.50 | 3.00 | 3.00 | 2.00 | 0.00 |
| nand3_2 | B | A high, C high | 1.67 | 1.46 | 1.60 | 3.00 | 3.00 | 2.50 | 0.00 |
| nor2_2 | A | B low | 1.67 | 1.77 | 1.75 | 2.00 | 2.00 | 1.50 | 0.00 |
| a22oi_2 | B2 | A1 high, A2 low, B1 high | 2.00 | 2.00 | 2.00 | 4.00 | 4.00 | 4.00 | 0.00 |
| o21ai_2 | A1 | A2 low, B1 high | 2.00 | 2.00 | 2.00 | 3.33 | 3.23 | 2.00 | 0.00 |
| o21ai_2 | B1 | A1 low, A2 high | 1.33 | 1.23 | 1.25 | 3.33 | 3.23 | 3.00 | 0.00 |
| a21oai_2 | C1 | A1 low, B1 high, B2 high | 1.67 | 1.46 | 1.50 | 3.50 | 3.34 | 4.00 | 0.00 |

Text after the table.
