import sys

from sascia.cli import main

sys.exit(main())
