kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "slow_hot"
