# Reference documents

Copied unchanged from ../shared/seeds by `make refs`; titles are each file's first line.

| file | title |
|---|---|
| 000_580ae8cf0ef08e20.txt | A Dynamic Reference Single-Ended ECL Input Interface Circuit for MCM-Based 80-Gbps ATM Switch |
| 001_b2da63849fa74e51.txt | 2.5Gb/s ATM Physical Layer Controller in 0.8 $\mu$ m BiCMOS |
| 002_aa94be5aae0b7271.txt | A Scalable Load Balanced Birkhoff-von Neumann Symmetric TDM Switch IC for High-Speed Networking Applications |
