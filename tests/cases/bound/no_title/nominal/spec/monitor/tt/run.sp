* monitor
