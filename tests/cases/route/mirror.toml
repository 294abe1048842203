# Channels whose mirror images route differently under a level-trial bound. Terminals are column = net, all levels
# are trunk levels.

# errorguard/route.py at f1ef34c routes it as given and mirrored left to right, and refuses A and B mirrored top to
# bottom, where its search spends all 20,000 trials.
[[channel]]
name = "top_bottom"
columns = 10
levels = 7
bottom = { 0 = "G", 1 = "A", 2 = "B", 3 = "D", 4 = "B", 6 = "D", 9 = "D" }
top = { 0 = "B", 1 = "D", 2 = "A", 3 = "D", 4 = "G", 5 = "D", 6 = "G", 7 = "G", 8 = "B", 9 = "B" }

# The fill refuses it, the search as given needs 53 level trials, and the left-right mirror image needs 9.
[[channel]]
name = "left_right_trials"
columns = 7
levels = 4
bottom = { 0 = "B", 1 = "A", 3 = "A", 4 = "A", 5 = "A", 6 = "C" }
top = { 0 = "A", 1 = "D", 2 = "B", 3 = "C", 4 = "A", 5 = "D", 6 = "B" }
