from karif.figures import main, test_mode

main(test_mode, "test_mode_test.txt", "test_mode_receive.txt")
