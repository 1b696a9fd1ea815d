import sys

from athwart_sizer.checks.command import main

sys.exit(main(sys.argv[1:]))
