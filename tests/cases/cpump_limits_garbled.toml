# comiro test case: a corner table with a corner that lacks its supply
[[corner]]
name = "typical"
process = "tt"
temp = 27
