# A limits file whose table header is not closed

[[corner
name = "tt"
