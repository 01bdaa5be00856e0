.param large_fd = 0
