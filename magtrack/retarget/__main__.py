"""Retargeter command."""
import sys

from magtrack.retarget.run import main

sys.exit(main())
