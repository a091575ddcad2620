[[corner]]
name = "tt"
