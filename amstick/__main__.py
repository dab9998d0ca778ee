from amstick.cli import main

raise SystemExit(main())
