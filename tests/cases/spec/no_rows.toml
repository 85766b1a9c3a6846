# A specification with corners and no spec row
kind = "models"
[[corner]]
name = "tt_025C_1v80"
