[[spec]]
name = "row"
out_of_reach = [
    "doc/one.md",
