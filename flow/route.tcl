# Two threads for the detailed router alone; every other step of bench flow keeps one.
set_thread_count 2
