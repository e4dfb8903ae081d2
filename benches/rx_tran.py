from karif.figures import main, rx_tran

main(rx_tran, "rx_tran.txt")
