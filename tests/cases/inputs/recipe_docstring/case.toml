# a recipe with a docstring and comments
builds = true
