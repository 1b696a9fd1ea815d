[[corner]
name = "sf"
