* Coupling case with a value that is no number
C0 CKB B 0.09124f
C1 B CK fF
