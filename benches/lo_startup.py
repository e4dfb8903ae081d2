from karif.figures import lo_startup, main

main(lo_startup, "lo_startup.txt")
