# Cases that do not give their expected verdict yet, each with its reason.
# The test prints them and fails once one of them gives its verdict.
