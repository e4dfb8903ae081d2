from karif.figures import compression, main

main(compression, "rx_tran.txt")
