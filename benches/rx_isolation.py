from karif.figures import main, rx_isolation

main(rx_isolation, "rx_isolation_receive.txt", "rx_isolation_test.txt")
