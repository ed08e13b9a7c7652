from weydroopsizer.cli import main

raise SystemExit(main())
