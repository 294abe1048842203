# Channels that a left-edge fill refused, from a seeded draw of 3,000 (seed 20261220): a net with no constraint
# took the level that a constrained pair needed. Terminals are column = net, all levels are trunk levels.

[[channel]]
name = "pair"
columns = 5
levels = 2
bottom = { 1 = "B", 4 = "B" }
top = { 0 = "A", 2 = "A", 3 = "C", 4 = "C" }

[[channel]]
name = "pair_jumped"
columns = 5
levels = 2
bottom = { 0 = "A", 2 = "A", 4 = "B" }
top = { 1 = "B", 3 = "C", 4 = "C" }

[[channel]]
name = "via_clash"
columns = 5
levels = 4
bottom = { 0 = "A", 1 = "C", 2 = "D", 3 = "C", 4 = "D" }
top = { 0 = "B", 2 = "A", 3 = "B" }
