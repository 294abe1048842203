# Three misses from a seeded draw of 3,000 channels, one of each kind. Terminals are column = net, all levels are
# trunk levels, and a blocked position is [level, column].

# Listed as refused as given while its mirror images routed, but errorguard/route.py at f1ef34c routes it as given
# and in both mirror images.
[[channel]]
name = "mirror"
columns = 6
levels = 7
bottom = { 0 = "R", 1 = "O", 2 = "S", 3 = "S", 4 = "R" }
top = { 0 = "D", 1 = "B", 2 = "D", 3 = "B", 4 = "O" }
blocked = []

# S and G swap sides at columns 0 and 1, and X runs straight up column 2. Only column 3 is free for a dogleg.
# errorguard/route.py at f1ef34c refuses G and S.
[[channel]]
name = "free_column_dogleg"
columns = 4
levels = 10
bottom = { 0 = "S", 1 = "G", 2 = "X" }
top = { 0 = "G", 1 = "S", 2 = "X" }
blocked = []

# W's top branch at column 2 comes down past the block on level 3. errorguard/route.py at f1ef34c drew it there in
# Metal1.
[[channel]]
name = "blocked_branch"
columns = 4
levels = 4
bottom = { 0 = "W", 2 = "I" }
top = { 2 = "W", 3 = "I" }
blocked = [[3, 2]]
