cload out 0 1p
