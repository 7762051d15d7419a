# Runner self-test cases

# The second case fails on purpose, so that the runner's lists can be checked.
case "a passing case" {expr {1 + 1}} 2
case "a deliberately failing case" {expr {1 + 1}} 3
