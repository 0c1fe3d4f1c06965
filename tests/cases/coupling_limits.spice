* twins A and B against third nets at the limits: 10% of the larger coupling, or 0.5 fF
.subckt limits A B N1 N2 N3 N4 N5 N6 N7 N8 N9 VSS
C0 A B 5e-15
C1 A N1 1e-14
C2 B N1 9.01e-15
C3 A N2 9.01e-15
C4 B N2 1e-14
C5 A N3 1e-14
C6 B N3 8.99e-15
C7 A N4 8.99e-15
C8 B N4 1e-14
C9 A N5 1e-15
C10 B N5 5.1e-16
C11 A N6 5.1e-16
C12 B N6 1e-15
C13 A N7 1e-15
C14 B N7 4.9e-16
C15 A N8 4.9e-16
C16 B N8 1e-15
C17 A N9 2.5f
C18 B N9 2.5e-15
C19 N1 VSS 3e-15
.ends limits
