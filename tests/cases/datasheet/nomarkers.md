# a page with no markers
