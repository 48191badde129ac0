# Parasitics test budgets
# Hand-written budgets for the cases of tests/test_parasitics.py.
matched_percent = 2.0

[pair_budget]
D1 = 15.0
D2 = 15.0
