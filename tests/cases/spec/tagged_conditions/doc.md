# Hand analysis (test)
## Reference current budget
text
## Sigma of the mirror
text
