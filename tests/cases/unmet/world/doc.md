# Hand analysis (fixture)
## Nothing
