* the limits case without twin B
.subckt limits A N1 N2 N3 N4 N5 N6 N7 N8 N9 VSS
C1 A N1 1e-14
C3 A N2 9.01e-15
C5 A N3 1e-14
C7 A N4 8.99e-15
C9 A N5 1e-15
C11 A N6 5.1e-16
C13 A N7 1e-15
C15 A N8 4.9e-16
C17 A N9 2.5f
C19 N1 VSS 3e-15
.ends limits
