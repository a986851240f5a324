# A corner without its process, supply and temperature

[[corner]]
name = "tt"
